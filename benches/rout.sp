rout: driver output resistance in every data state around the edge of the allowed FFE codes, far end attached
.include ../spice/bias.sp
.include ../spice/cml_clkbuf.sp
.include ../spice/cml_mux.sp
.include ../spice/ffe_driver.sp

* supplies, one per stage for its current
Vdd vdd 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}
Vdd_main vdd_main 0 {vdd}
Vdd_post vdd_post 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* bench bias current with its source resistance
Ibias 0 ibias 100u
Rbias ibias 0 200k
Ven en 0 {vdd}
Xbias ibias en vbn vdd 0 bias

* clock held high, so every mux passes its h input
Vck8 ck8 0 {vdd}
Vck8b ck8b 0 0
Xclock ck8 ck8b vbn clkp clkn vdd 0 cml_clkbuf

* sweep plan
* One dc sweep of an index visits the codes in order, and at each code the eight data states in
* Gray order. Each visit ramps the inputs that change, settles, then probes txp and txn in turn.
* An input that steps in one point sends ngspice into gmin stepping (about 600 iterations), so the
* code bits ramp across mid-supply in steps of 10 mV, and the data in a cubic that is finest where
* the pairs cross over. A falling code bit still takes gmin stepping at its steering inverter's
* threshold with any ramp (even in steps of 3 mV), but a code stepped in one point left a later data
* ramp with no operating point at all (tt, pre 0, post 56).
* Every input is a step function of the index, with no slope, so that Newton never extrapolates a
* ramp past its next point.
* every_code=0 walks the edge of the allowed codes (3 pre + 2 post <= 140): post 0 from pre 0 to 15,
* the highest pre at each post from 1 to 63, pre 3 down to 0 at post 63, then post 62 down to 1 at
* pre 0, 145 codes. every_code=1 walks all 933 allowed codes, pre by pre.
.param every_code=0
.param code_pts=22 code_linear=0.15 code_cubic=0
.param data_pts=8 data_linear=0.05 data_cubic=0.25
.csparam codes={every_code ? 933 : 145}
.param span={code_pts + 2 + 7*(data_pts + 2)}
.csparam points={(every_code ? 933 : 145)*(code_pts + 2 + 7*(data_pts + 2))}

.func near(a, b) {abs(a - b) < 0.5}
.func odd(n) {n - 2*floor((n + 0.5)/2)}
.func bit(n, weight) {floor((n + 0.5)/weight) - 2*floor((n + 0.5)/(2*weight))}
.func either(a, b) {a + b - 2*a*b}

* codes in walking order
.if (every_code == 1)
.func all_pre(k) {(k > 63.5) + (k > 127.5) + (k > 191.5) + (k > 255.5) + (k > 319.5) + (k > 382.5) + (k > 444.5) + (k > 504.5) + (k > 563.5) + (k > 620.5) + (k > 676.5) + (k > 730.5) + (k > 783.5) + (k > 834.5) + (k > 884.5)}
.func first_code(p) {64*(p > 0.5) + 64*(p > 1.5) + 64*(p > 2.5) + 64*(p > 3.5) + 64*(p > 4.5) + 63*(p > 5.5) + 62*(p > 6.5) + 60*(p > 7.5) + 59*(p > 8.5) + 57*(p > 9.5) + 56*(p > 10.5) + 54*(p > 11.5) + 53*(p > 12.5) + 51*(p > 13.5) + 50*(p > 14.5)}
.func top_post(p) {min(63, floor((140 - 3*p)/2 + 0.01))}
.func post_in(p, k) {odd(p)*(top_post(p) - k + first_code(p)) + (1 - odd(p))*(k - first_code(p))}
.func pre_at(k) {all_pre(k)}
.func post_at(k) {post_in(all_pre(k), k)}
.else
.func pre_at(k) {k < 15.5 ? k : (k < 78.5 ? min(15, floor((140 - 2*(k - 15))/3 + 0.01)) : (k < 82.5 ? 82 - k : 0))}
.func post_at(k) {k < 15.5 ? 0 : (k < 78.5 ? k - 15 : (k < 82.5 ? 63 : 145 - k))}
.endif

* data states in Gray order, backwards at odd codes so that a code change keeps the state
.func snake(k, slot) {slot + odd(k)*(7 - 2*slot)}
.func main_of(j) {either(bit(j, 1), bit(j, 2))}
.func pre_of(j) {either(bit(j, 2), bit(j, 4))}
.func post_of(j) {bit(j, 4)}

* place within a code: the code ramp, then seven data ramps, each followed by two probe points
.func code_of(x) {floor((x + 0.5)/span)}
.func place_of(x) {floor(x + 0.5) - span*code_of(x)}
.func slot_of(y) {(y > code_pts + 1.5)*(1 + floor((y - code_pts - 1.5)/(data_pts + 2)))}
.func step_of(y) {floor(y + 0.5) - (slot_of(y) > 0.5)*(code_pts + 2 + (data_pts + 2)*(slot_of(y) - 1))}
.func pts_of(y) {data_pts + (slot_of(y) < 0.5)*(code_pts - data_pts)}
.func ramp(step, pts, linear, cubic) {(step < pts - 1.5)*(0.5 + linear*(2*step/(pts - 2) - 1) + cubic*(2*step/(pts - 2) - 1)*(2*step/(pts - 2) - 1)*(2*step/(pts - 2) - 1)) + (step > pts - 1.5)}
.func code_ramp(y) {1 - (slot_of(y) < 0.5)*(1 - ramp(step_of(y), code_pts, code_linear, code_cubic))}
.func data_ramp(y) {1 - (slot_of(y) > 0.5)*(1 - ramp(step_of(y), data_pts, data_linear, data_cubic))}
.func mix(old, new, ramp) {vdd*(old*(1 - ramp) + new*ramp)}
.func pre_bit(k, y, weight) {mix(bit(pre_at(max(k - 1, 0)), weight), bit(pre_at(k), weight), code_ramp(y))}
.func post_bit(k, y, weight) {mix(bit(post_at(max(k - 1, 0)), weight), bit(post_at(k), weight), code_ramp(y))}
.func new_state(k, y) {snake(k, slot_of(y))}
.func old_state(k, y) {snake(k, max(slot_of(y) - 1, 0))}

Vindex index 0 0
Bpre_code pre_code 0 v = pre_at(code_of(v(index)))
Bpost_code post_code 0 v = post_at(code_of(v(index)))
Bstate state 0 v = main_of(new_state(code_of(v(index)), place_of(v(index)))) + 2*pre_of(new_state(code_of(v(index)), place_of(v(index)))) + 4*post_of(new_state(code_of(v(index)), place_of(v(index))))
Bsettled settled 0 v = near(step_of(place_of(v(index))), pts_of(place_of(v(index))) - 1)

* code bits
Bpre0 pre0 0 v = pre_bit(code_of(v(index)), place_of(v(index)), 1)
Bpre1 pre1 0 v = pre_bit(code_of(v(index)), place_of(v(index)), 2)
Bpre2 pre2 0 v = pre_bit(code_of(v(index)), place_of(v(index)), 4)
Bpre3 pre3 0 v = pre_bit(code_of(v(index)), place_of(v(index)), 8)
Bpost0 post0 0 v = post_bit(code_of(v(index)), place_of(v(index)), 1)
Bpost1 post1 0 v = post_bit(code_of(v(index)), place_of(v(index)), 2)
Bpost2 post2 0 v = post_bit(code_of(v(index)), place_of(v(index)), 4)
Bpost3 post3 0 v = post_bit(code_of(v(index)), place_of(v(index)), 8)
Bpost4 post4 0 v = post_bit(code_of(v(index)), place_of(v(index)), 16)
Bpost5 post5 0 v = post_bit(code_of(v(index)), place_of(v(index)), 32)

* data of each tap, state = main + 2 pre + 4 post
Bmain_data main_data 0 v = mix(main_of(old_state(code_of(v(index)), place_of(v(index)))), main_of(new_state(code_of(v(index)), place_of(v(index)))), data_ramp(place_of(v(index))))
Bpre_data pre_data 0 v = mix(pre_of(old_state(code_of(v(index)), place_of(v(index)))), pre_of(new_state(code_of(v(index)), place_of(v(index)))), data_ramp(place_of(v(index))))
Bpost_data post_data 0 v = mix(post_of(old_state(code_of(v(index)), place_of(v(index)))), post_of(new_state(code_of(v(index)), place_of(v(index)))), data_ramp(place_of(v(index))))
Bmain_b main_b 0 v = {vdd} - v(main_data)
Bpre_b pre_b 0 v = {vdd} - v(pre_data)
Bpost_b post_b 0 v = {vdd} - v(post_data)

* the unselected half carries the same data
Xmux_pre pre_data pre_b pre_data pre_b clkp clkn vbn prep pren vdd_pre 0 cml_mux
Xmux_main main_data main_b main_data main_b clkp clkn vbn mainp mainn vdd_main 0 cml_mux
Xmux_post post_data post_b post_data post_b clkp clkn vbn postp postn vdd_post 0 cml_mux

Xdriver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3
+ post0 post1 post2 post3 post4 post5 vbn txp txn vdd_driver 0 ffe_driver

* channel dc path, 1.2 ohm a side in the channel model, and the floating far end
Vfar_p txp line_p 0
Rline_p line_p farp 1.2
Rline_n txn farn 1.2
Rterm farp farn 100

* probe current into txp one point after the settled point, and into txn one point later
Bprobe_p 0 txp i = 200u*near(step_of(place_of(v(index))), pts_of(place_of(v(index))))
Bprobe_n 0 txn i = 200u*near(step_of(place_of(v(index))), pts_of(place_of(v(index))) + 1)

.options reltol=1e-4

.control
set noaskquit
let last = points - 1
dc vindex 0 $&last 1
rusage time totiter

* a sweep that stopped short leaves the figures unprinted
let n = length(v(index))
if n ne points
  echo "rout: the sweep ended after $&n of $&points points"
  quit 1
end

* each settled point with its two probe points, the far end's share of each probe current read off
let keep = v(settled)[0, n - 3]
let drop = 1 - keep
let point = vector(n - 2)
let delta = 200u
let dvp_p = v(txp)[1, n - 2] - v(txp)[0, n - 3]
let dvn_p = v(txn)[1, n - 2] - v(txn)[0, n - 3]
let dvp_n = v(txp)[2, n - 1] - v(txp)[0, n - 3]
let dvn_n = v(txn)[2, n - 1] - v(txn)[0, n - 3]
let din_p = i(vfar_p)[1, n - 2] - i(vfar_p)[0, n - 3]
let dip_p = delta - din_p
let dip_n = -(i(vfar_p)[2, n - 1] - i(vfar_p)[0, n - 3])
let din_n = delta - dip_n
let det = dvp_p*dvn_n - dvp_n*dvn_p
let rout_p = det/(dip_p*dvn_n - dip_n*dvn_p + drop)
let rout_n = det/(din_n*dvp_p - din_p*dvp_n + drop)

* lowest and highest over every settled point and both sides, with the first place of each
let low_p = rout_p*keep + 1e9*drop
let low_n = rout_n*keep + 1e9*drop
let high_p = rout_p*keep - 1e9*drop
let high_n = rout_n*keep - 1e9*drop
let rout_min_ohm = vecmin(low_p)
let rout_min_side = 0
if vecmin(low_n) lt rout_min_ohm
  let rout_min_ohm = vecmin(low_n)
  let rout_min_side = 1
end
let rout_max_ohm = vecmax(high_p)
let rout_max_side = 0
if vecmax(high_n) gt rout_max_ohm
  let rout_max_ohm = vecmax(high_n)
  let rout_max_side = 1
end
let at = (low_p eq rout_min_ohm)*(rout_min_side eq 0) + (low_n eq rout_min_ohm)*(rout_min_side eq 1)
let place = vecmin(point*at + 1e12*(1 - at))
let at = (point eq place)
let rout_min_pre = vecmax(at*v(pre_code)[0, n - 3])
let rout_min_post = vecmax(at*v(post_code)[0, n - 3])
let rout_min_state = vecmax(at*v(state)[0, n - 3])
let at = (high_p eq rout_max_ohm)*(rout_max_side eq 0) + (high_n eq rout_max_ohm)*(rout_max_side eq 1)
let place = vecmin(point*at + 1e12*(1 - at))
let at = (point eq place)
let rout_max_pre = vecmax(at*v(pre_code)[0, n - 3])
let rout_max_post = vecmax(at*v(post_code)[0, n - 3])
let rout_max_state = vecmax(at*v(state)[0, n - 3])
print rout_min_ohm rout_max_ohm
print rout_min_pre rout_min_post rout_min_state rout_min_side
print rout_max_pre rout_max_post rout_max_state rout_max_side

* coverage
let codes_checked = codes
let states_checked = mean(keep)*length(keep)
let points_run = n
print codes_checked states_checked points_run

* driver tail sum at the settled points
let sum = -1000*i(vdriver)[0, n - 3]
let tail_sum_ma_min = vecmin(sum*keep + 1e9*drop)
let tail_sum_ma_max = vecmax(sum*keep - 1e9*drop)
print tail_sum_ma_min tail_sum_ma_max

let ibias_pin_v = vecmax(v(ibias)[0, n - 3]*keep)
print ibias_pin_v

* CML stages: pre, main and post mux tails in that order, then the smallest swings
let mux_tail_ma = -1000*i(vdd_pre)[0]
print mux_tail_ma
let mux_tail_ma = -1000*i(vdd_main)[0]
print mux_tail_ma
let mux_tail_ma = -1000*i(vdd_post)[0]
print mux_tail_ma
let mux_swing_v = 1e9
foreach tap pre main post
  let swing = vecmin(abs(v({$tap}p)[0, n - 3] - v({$tap}n)[0, n - 3])*keep + 1e9*drop)
  let mux_swing_v = mux_swing_v*(mux_swing_v le swing) + swing*(mux_swing_v gt swing)
end
let clkbuf_swing_v = vecmin(abs(v(clkp)[0, n - 3] - v(clkn)[0, n - 3])*keep + 1e9*drop)
print mux_swing_v clkbuf_swing_v
.endc
.end

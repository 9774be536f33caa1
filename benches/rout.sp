rout: driver output resistance in every data state along the four edges of the FFE code square, far end attached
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

* code bits, one source a bit, set for each code by the loop below
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 0
Vpre3 pre3 0 0
Vpost0 post0 0 0
Vpost1 post1 0 0
Vpost2 post2 0 0
Vpost3 post3 0 0
Vpost4 post4 0 0
Vpost5 post5 0 0
.csparam vdd_level={vdd}

* data of each tap, state = main + 2 pre + 4 post, swept in Gray order
* A sweep step that flips three data bits at once (state 3 to 4) ended gmin stepping on a false
* solution with vbn at -1.2 kV (tt, pre 0, post 20), so one bit changes a step.
Vstate index 0 0
.func bit(n, weight) {floor(n/weight + 0.01) - 2*floor(n/(2*weight) + 0.01)}
.func either(a, b) {a + b - 2*a*b}
Bmain_data main_data 0 v = {vdd}*either(bit(v(index), 1), bit(v(index), 2))
Bpre_data pre_data 0 v = {vdd}*either(bit(v(index), 2), bit(v(index), 4))
Bpost_data post_data 0 v = {vdd}*bit(v(index), 4)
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

* probe current into txp at probe 1 and into txn at probe 2
Vprobe probe 0 0
Bprobe_p 0 txp i = 200u*(v(probe) > 0.5)*(v(probe) < 1.5)
Bprobe_n 0 txn i = 200u*(v(probe) > 1.5)

* At reltol 1e-4 the solution's error moved rout by up to 0.25 ohm between neighbouring codes, about
* the whole spread over the codes, and ten times tighter leaves a few mohm. With itl2 cut to 15 as
* well, a data step at ff (pre 15, post 11) failed gmin and source stepping, so itl2 stays at 50.
.options reltol=1e-5

.control
set noaskquit
save all @n.xclock.ntail[vdssat] @n.xmux_pre.ntail[vdssat] @n.xmux_main.ntail[vdssat] @n.xmux_post.ntail[vdssat]

* The loop walks the edges of the code square, each code from its own operating point: post 0 with
* pre 0 to 15, pre 15 with post 1 to 63, post 63 with pre 14 down to 0, then pre 0 with post 62 down
* to 1. A sweep that carries its solution across a falling code bit falls back to gmin stepping, and
* lost the operating point at ff.
let codes = 156
let delta = 200u
let rout_grid = vector(16384)*0
let rout_min_ohm = 1e9
let rout_max_ohm = 0
let rout_min_pre = 0
let rout_min_post = 0
let rout_min_state = 0
let rout_min_side = 0
let rout_max_pre = 0
let rout_max_post = 0
let rout_max_state = 0
let rout_max_side = 0
let tail_sum_ma_min = 1e9
let tail_sum_ma_max = 0
let mux_swing_v = 1e9
let points_run = 0
let codes_retried = 0
let attempt = 0
let codes_checked = 0
let states_checked = 0
let clkbuf_swing_v = 0
let pre = 0
let post = 0
let weight = 1
let level = 0
let got = 0
let plausible = 0
let n = 0
let c = 0
while c < codes
  let pre = c*(c lt 16) + 15*(c ge 16)*(c lt 79) + (93 - c)*(c ge 79)*(c lt 94)
  let post = (c - 15)*(c ge 16)*(c lt 79) + 63*(c ge 79)*(c lt 94) + (156 - c)*(c ge 94)

  * code bits
  let weight = 1
  foreach bit 0 1 2 3
    let level = vdd_level*(floor(pre/weight + 0.01) - 2*floor(pre/(2*weight) + 0.01))
    alter vpre$bit $&level
    let weight = 2*weight
  end
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = vdd_level*(floor(post/weight + 0.01) - 2*floor(post/(2*weight) + 0.01))
    alter vpost$bit $&level
    let weight = 2*weight
  end

  * A data step can end gmin stepping on a false solution (ff, pre 0, post 61, vbn at -585 V), and
  * one at reltol 1e-4 converged there, so such a code is run once more at that tolerance and
  * counted. A sweep that ends short or false again stops the bench with a failing figure.
  let plausible = 0
  let attempt = 0
  while plausible eq 0
    if attempt eq 2
      break
    end
    if attempt eq 1
      option reltol=1e-4
      let codes_retried = codes_retried + 1
    end
    destroy all
    let got = 0
    dc vprobe 0 2 1 vstate 0 7 1
    let got = length(v(txp))
    if got eq 24
      let plausible = (vecmin(v(vbn)) gt 0)*(vecmax(v(vbn)) lt vdd_level)*(vecmin(v(txp)) gt 0)*(vecmin(v(txn)) gt 0)
    end
    let attempt = attempt + 1
  end
  option reltol=1e-5
  if plausible eq 0
    echo "rout: the operating point failed at pre $&pre, post $&post ($&got of 24 points, plausible $&plausible)"
    let rout_min_ohm = 0
    print rout_min_ohm
    quit 1
  end
  let points_run = points_run + got

  * three probe points a state, the far end's share of each probe current read off
  let n = 0
  while n < 8
    let k = 3*n
    let dvp_p = v(txp)[k+1] - v(txp)[k]
    let dvn_p = v(txn)[k+1] - v(txn)[k]
    let dvp_n = v(txp)[k+2] - v(txp)[k]
    let dvn_n = v(txn)[k+2] - v(txn)[k]
    let din_p = i(vfar_p)[k+1] - i(vfar_p)[k]
    let dip_p = delta - din_p
    let dip_n = -(i(vfar_p)[k+2] - i(vfar_p)[k])
    let din_n = delta - dip_n
    let det = dvp_p*dvn_n - dvp_n*dvn_p
    let rout_p = det/(dip_p*dvn_n - dip_n*dvn_p)
    let rout_n = det/(din_n*dvp_p - din_p*dvp_n)
    let state = (v(main_data)[k] gt 0.5*vdd_level) + 2*(v(pre_data)[k] gt 0.5*vdd_level) + 4*(v(post_data)[k] gt 0.5*vdd_level)
    let base = 16*(64*pre + post) + 2*state
    let rout_grid[base] = rout_p
    let rout_grid[base + 1] = rout_n
    foreach side 0 1
      let rout = rout_grid[base + $side]
      if (rout gt 0) eq 0
        echo "rout: no resistance at pre $&pre, post $&post, state $&state, side $side"
        let rout_min_ohm = 0
        print rout_min_ohm
        quit 1
      end
      if rout lt rout_min_ohm
        let rout_min_ohm = rout
        let rout_min_pre = pre
        let rout_min_post = post
        let rout_min_state = state
        let rout_min_side = $side
      end
      if rout gt rout_max_ohm
        let rout_max_ohm = rout
        let rout_max_pre = pre
        let rout_max_post = post
        let rout_max_state = state
        let rout_max_side = $side
      end
    end
    let sum = -1000*i(vdriver)[k]
    let tail_sum_ma_min = tail_sum_ma_min*(tail_sum_ma_min le sum) + sum*(tail_sum_ma_min gt sum)
    let tail_sum_ma_max = tail_sum_ma_max*(tail_sum_ma_max ge sum) + sum*(tail_sum_ma_max lt sum)
    foreach tap pre main post
      let swing = abs(v({$tap}p)[k] - v({$tap}n)[k])
      let mux_swing_v = mux_swing_v*(mux_swing_v le swing) + swing*(mux_swing_v gt swing)
    end
    let n = n + 1
  end
  let c = c + 1
end
print rout_min_ohm rout_max_ohm tail_sum_ma_min tail_sum_ma_max

* place of each extreme, state = main + 2 pre + 4 post and side 0 for txp
print rout_min_pre rout_min_post rout_min_state rout_min_side
print rout_max_pre rout_max_post rout_max_state rout_max_side

* coverage
let codes_checked = c
let states_checked = 8*c
print codes_checked states_checked points_run codes_retried
rusage time

* monotonicity along each edge, in data state and side: the largest step against the line's own
* direction from its first code to its last, in mohm
let reverse = vector(32)*0
let line = 0
while line < 4
  let span = 16 + 48*(line ge 2)
  let fixed = 63*(line eq 1) + 15*(line eq 3)
  let start_at = 16*(64*fixed*(line ge 2) + fixed*(line lt 2))
  let end_at = 16*(64*(fixed*(line ge 2) + (span - 1)*(line lt 2)) + fixed*(line lt 2) + (span - 1)*(line ge 2))
  let direction = 2*(rout_grid[end_at, end_at + 15] ge rout_grid[start_at, start_at + 15]) - 1
  let worst = vector(16)*0
  let t = 1
  while t < span
    let here = 16*(64*(fixed*(line ge 2) + t*(line lt 2)) + fixed*(line lt 2) + t*(line ge 2))
    let against = 1000*direction*(rout_grid[here - 16 - 1008*(line lt 2), here - 1 - 1008*(line lt 2)] - rout_grid[here, here + 15])
    let worst = worst*(worst ge against) + against*(worst lt against)
    let t = t + 1
  end
  let n = 0
  while n < 8
    let txp_step = worst[2*n]
    let txn_step = worst[2*n + 1]
    let reverse[8*line + n] = txp_step*(txp_step ge txn_step) + txn_step*(txp_step lt txn_step)
    let n = n + 1
  end
  let line = line + 1
end
let reverse_mohm = vecmax(reverse)
print reverse_mohm
let n = 0
while n < 8
  let pre_at_post0 = reverse[n]
  let pre_at_post63 = reverse[8 + n]
  let post_at_pre0 = reverse[16 + n]
  let post_at_pre15 = reverse[24 + n]
  echo "reverse step mohm in state $&n: pre at post 0 $&pre_at_post0, pre at post 63 $&pre_at_post63, post at pre 0 $&post_at_pre0, post at pre 15 $&post_at_pre15"
  let n = n + 1
end

let ibias_pin_v = vecmax(v(ibias))
print ibias_pin_v

* CML stages: pre, main and post mux tails in that order, each the current of its level-shift resistor,
* then the smallest swings
let mux_tail_ma = 1000*(v(vdd_pre)[0] - v(xmux_pre.load)[0])/@r.xmux_pre.rshift[resistance]
print mux_tail_ma
let mux_tail_ma = 1000*(v(vdd_main)[0] - v(xmux_main.load)[0])/@r.xmux_main.rshift[resistance]
print mux_tail_ma
let mux_tail_ma = 1000*(v(vdd_post)[0] - v(xmux_post.load)[0])/@r.xmux_post.rshift[resistance]
print mux_tail_ma
let clkbuf_swing_v = vecmin(abs(v(clkp) - v(clkn)))
print mux_swing_v clkbuf_swing_v

* CML tails of the clock buffer and the pre, main and post muxes in that order: least VDS, highest
* VDSAT and least VDS over VDSAT over every point
foreach stage clock mux_pre mux_main mux_post
  let cml_tail_vds_v = vecmin(v(x{$stage}.tail))
  let cml_tail_vdsat_v = vecmax(@n.x{$stage}.ntail[vdssat])
  let cml_tail_margin_v = vecmin(v(x{$stage}.tail) - @n.x{$stage}.ntail[vdssat])
  print cml_tail_vds_v cml_tail_vdsat_v cml_tail_margin_v
end
.endc
.end

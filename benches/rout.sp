rout: driver output resistance in every data state at the extreme codes of each tap, far end attached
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

* data of each tap and the extreme codes of each tap from one swept state
* a code change makes ngspice fall back to gmin stepping, about 2 s a point here, so the sweep
* holds every data state at the four corner codes of the taps and not all 1024 codes
Vstate state 0 0
Bmain_data main_data 0 v = {vdd}*(floor(v(state)/1+0.01) - 2*floor(v(state)/2+0.01))
Bpre_data pre_data 0 v = {vdd}*(floor(v(state)/2+0.01) - 2*floor(v(state)/4+0.01))
Bpost_data post_data 0 v = {vdd}*(floor(v(state)/4+0.01) - 2*floor(v(state)/8+0.01))
Bmain_b main_b 0 v = {vdd} - v(main_data)
Bpre_b pre_b 0 v = {vdd} - v(pre_data)
Bpost_b post_b 0 v = {vdd} - v(post_data)
Bpost_code post_all 0 v = {vdd}*(floor(v(state)/8+0.01) - 2*floor(v(state)/16+0.01))
Bpre_code pre_all 0 v = {vdd}*(floor(v(state)/16+0.01) - 2*floor(v(state)/32+0.01))

* the unselected half carries the same data
Xmux_pre pre_data pre_b pre_data pre_b clkp clkn vbn prep pren vdd_pre 0 cml_mux
Xmux_main main_data main_b main_data main_b clkp clkn vbn mainp mainn vdd_main 0 cml_mux
Xmux_post post_data post_b post_data post_b clkp clkn vbn postp postn vdd_post 0 cml_mux

Xdriver mainp mainn prep pren postp postn pre_all pre_all pre_all pre_all
+ post_all post_all post_all post_all post_all post_all vbn txp txn vdd_driver 0 ffe_driver

* channel dc path, 1.2 ohm a side in the channel model, and the floating far end
Vfar_p txp line_p 0
Rline_p line_p farp 1.2
Rline_n txn farn 1.2
Rterm farp farn 100

* probe current into txp at probe 1 and into txn at probe 2
Vprobe probe 0 0
Bprobe_p 0 txp i = 200u*(v(probe) > 0.5)*(v(probe) < 1.5)
Bprobe_n 0 txn i = 200u*(v(probe) > 1.5)

.options reltol=1e-4

.control
set noaskquit
dc vprobe 0 2 1 vstate 0 31 1

* three probe points a state, the far end's share of each probe current read off
let delta = 200u
let rout_min_ohm = 1e9
let rout_max_ohm = 0
let tail_sum_ma_min = 1e9
let tail_sum_ma_max = 0
let mux_swing_v = 1e9
let low_at = 0
let low_side = 0
let high_at = 0
let high_side = 0
let n = 0
while n < 32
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
  if rout_p lt rout_min_ohm
    let rout_min_ohm = rout_p
    let low_at = n
    let low_side = 0
  end
  if rout_n lt rout_min_ohm
    let rout_min_ohm = rout_n
    let low_at = n
    let low_side = 1
  end
  if rout_p gt rout_max_ohm
    let rout_max_ohm = rout_p
    let high_at = n
    let high_side = 0
  end
  if rout_n gt rout_max_ohm
    let rout_max_ohm = rout_n
    let high_at = n
    let high_side = 1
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
print rout_min_ohm rout_max_ohm tail_sum_ma_min tail_sum_ma_max

* place of each extreme, state = main + 2 pre + 4 post and side 0 for txp
let rout_min_pre = 15*floor(low_at/16)
let rout_min_post = 63*(floor(low_at/8) - 2*floor(low_at/16))
let rout_min_state = low_at - 8*floor(low_at/8)
let rout_min_side = low_side
let rout_max_pre = 15*floor(high_at/16)
let rout_max_post = 63*(floor(high_at/8) - 2*floor(high_at/16))
let rout_max_state = high_at - 8*floor(high_at/8)
let rout_max_side = high_side
print rout_min_pre rout_min_post rout_min_state rout_min_side
print rout_max_pre rout_max_post rout_max_state rout_max_side

* coverage
let codes_checked = 4
let states_checked = n
let points_run = length(v(txp))
print codes_checked states_checked points_run
rusage time

let ibias_pin_v = vecmax(v(ibias))
print ibias_pin_v

* CML stages: pre, main and post mux tails in that order, then the smallest swings
let mux_tail_ma = -1000*i(vdd_pre)[0]
print mux_tail_ma
let mux_tail_ma = -1000*i(vdd_main)[0]
print mux_tail_ma
let mux_tail_ma = -1000*i(vdd_post)[0]
print mux_tail_ma
let clkbuf_swing_v = vecmin(abs(v(clkp) - v(clkn)))
print mux_swing_v clkbuf_swing_v
.endc
.end

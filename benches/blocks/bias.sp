bias with the driver as its load, the driver's inputs from the muxes
.include header.spice
.include ../../spice/bias.sp
.include ../../spice/cml_clkbuf.sp
.include ../../spice/cml_mux.sp
.include ../../spice/ffe_driver.sp

Vdd vdd 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vdriver vdd_driver 0 {vdd}

* bench bias current with its source resistance
Ibias vdd ibias 100u
Rbias vdd ibias 200k
Ven en 0 {vdd}
Xbias ibias en vbn vdd 0 bias

* An operating point from scratch at some codes failed at ss and 0 C, with ibias running away while
* the replica was off, and at ff with high passives once the CML references were added. Starting the
* bias loop and the CML tail gates near their levels avoids both.
.nodeset v(ibias)={0.65*vdd} v(vbn)={0.65*vdd} v(xclock.tail_gate)={0.4*vdd}
+ v(xmux_main.tail_gate)={0.4*vdd} v(xmux_pre.tail_gate)={0.4*vdd} v(xmux_post.tail_gate)={0.4*vdd}

* clock held high, so each mux passes its h input: main data 1, taps 0
Vck8 ck8 0 {vdd}
Vck8b ck8b 0 0
Vone one 0 {vdd}
Vzero zero 0 0
Xclock ck8 ck8b vbn clkp clkn vdd_mux 0 cml_clkbuf
Xmux_main one zero one zero clkp clkn vbn mainp mainn vdd_mux 0 cml_mux
Xmux_pre zero one zero one clkp clkn vbn prep pren vdd_mux 0 cml_mux
Xmux_post zero one zero one clkp clkn vbn postp postn vdd_mux 0 cml_mux

* post code decoded from a swept source, pre code 0
Vpost_code post_code 0 0
Bpost0 post0 0 v = {vdd}*(floor(v(post_code)/1+0.01) - 2*floor(v(post_code)/2+0.01))
Bpost1 post1 0 v = {vdd}*(floor(v(post_code)/2+0.01) - 2*floor(v(post_code)/4+0.01))
Bpost2 post2 0 v = {vdd}*(floor(v(post_code)/4+0.01) - 2*floor(v(post_code)/8+0.01))
Bpost3 post3 0 v = {vdd}*(floor(v(post_code)/8+0.01) - 2*floor(v(post_code)/16+0.01))
Bpost4 post4 0 v = {vdd}*(floor(v(post_code)/16+0.01) - 2*floor(v(post_code)/32+0.01))
Bpost5 post5 0 v = {vdd}*(floor(v(post_code)/32+0.01) - 2*floor(v(post_code)/64+0.01))
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 0
Vpre3 pre3 0 0

Xdriver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3
+ post0 post1 post2 post3 post4 post5 vbn txp txn vdd_driver 0 ffe_driver
Rfar txp txn 100

.control
set noaskquit
let supply_v = @vdd[dc]
set supply = $&supply_v

* every post code, each from its own operating point, since a sweep carried over from the code before
* can settle on a false solution
let sum_min_ma = 1e3
let sum_max_ma = 0
let vbn_v = -1e3
let ibias_v = -1e3
let main_high_v = 0
let main_low_v = 0
let unshifted_ma = 0
let shift_pct = 0
let device_shift_pct_max = 0
let code = 0
while code < 64
  alter vpost_code dc = code
  op
  if (v(vbn) le 0) or (v(vbn) ge $supply) or (v(txn) le 0) or (v(txp) gt $supply + 0.01)
    echo error: false operating point at post $&code, vbn $&v(vbn) txn $&v(txn)
  end
  let sum = -i(vdriver)*1000
  let sum_min_ma = sum_min_ma*(sum_min_ma le sum) + sum*(sum_min_ma gt sum)
  let sum_max_ma = sum_max_ma*(sum_max_ma ge sum) + sum*(sum_max_ma lt sum)
  let vbn_v = vbn_v*(vbn_v ge v(vbn)) + v(vbn)*(vbn_v lt v(vbn))
  let ibias_v = ibias_v*(ibias_v ge v(ibias)) + v(ibias)*(ibias_v lt v(ibias))
  if code eq 0
    let main_high_v = v(mainp)
    let main_low_v = v(mainn)
  end
  let code = code + 1
end
let low_error = abs(sum_min_ma - 8)
let high_error = abs(sum_max_ma - 8)
let worst_error_pct = 100*(low_error*(low_error ge high_error) + high_error*(low_error lt high_error))/8
print sum_min_ma sum_max_ma vbn_v ibias_v supply_v main_high_v main_low_v
print worst_error_pct

* 12 mV either way on one device line of the bias block at a time, post code 0
alter vpost_code dc = 0
op
let unshifted_ma = -i(vdriver)*1000
foreach device xslice0.npair xslice0.ntail xslice1.npair xslice1.ntail xslice2.npair xslice2.ntail xslice3.npair xslice3.ntail xslice4.npair xslice4.ntail xslice5.npair xslice5.ntail xslice6.npair xslice6.ntail xslice7.npair xslice7.ntail nenable_p nenable_n npass_n npass_p noff
  foreach shift 0.012 -0.012
    alter @n.xbias.{$device}[delvtrand] = $shift
    op
    let shift_pct = 100*(-i(vdriver)*1000 - unshifted_ma)/unshifted_ma
    echo "tail sum with $shift V on $device: $&shift_pct %"
    let device_shift_pct_max = device_shift_pct_max*(device_shift_pct_max ge abs(shift_pct)) + abs(shift_pct)*(device_shift_pct_max lt abs(shift_pct))
  end
  alter @n.xbias.{$device}[delvtrand] = 0
end
print device_shift_pct_max

* disabled
* with the replica off, ibias has no dc path but the bench source, and at ss and 0 C the op
* stalled on it; 1 Tohm to ground at every node gives it one and moves no reading above 1 pA
option rshunt=1e12
alter ven dc = 0
op
let disabled_vbn_v = v(vbn)
let disabled_driver_ua = -i(vdriver)*1e6
print disabled_vbn_v disabled_driver_ua
.endc
.end

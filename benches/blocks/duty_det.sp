duty_det unit bench
.include header.spice
.include ../../spice/pad.sp
.include ../../spice/duty_det.sp

* the ripple is a few microvolts on 0.5 V, under the default tolerances
.options reltol=1e-5 vntol=1e-9

* common mode of the pad: half of the 8 mA through the 52 ohm termination
.param vcm={vdd-4e-3*52*rfac}
.param width=52.5p
Vsupply vdd 0 {vdd}
Vswap swap 0 0
Vshort short 0 0

* 1010 at 16 Gb/s from 50 ohm, 200 mV single-ended about the common mode
Vdrive_p drive_p 0 pulse({vcm-0.1} {vcm+0.1} 0 10p 10p {width} 125p) ac 1
Vdrive_n drive_n 0 pulse({vcm+0.1} {vcm-0.1} 0 10p 10p {width} 125p)
Rsource_p drive_p txp 50
Rsource_n drive_n txn 50
Xpad txp txn vdd 0 pad
Vprobe txp probe 0
Xdet probe txn swap short inp inn vdd 0 duty_det

* start from the settled average of the even pattern
.ic v(xdet.pole_p)={vcm} v(xdet.pole_n)={vcm} v(inp)={vcm} v(inn)={vcm}

.control
* pad load at 8 GHz
ac lin 1 8g 8g
let pad_load_ff = 1e15*imag(i(vprobe)/v(probe))/(2*pi*8e9)
let pad_conductance_us = 1e6*real(i(vprobe)/v(probe))
let ripple_estimate_uv = 1e6*2*(4/pi)*0.1*mag(v(inp)/v(probe))
print pad_load_ff pad_conductance_us ripple_estimate_uv

* poles from one point of the response, 1/H = 1 - w^2 ta tb + j w (ta + tb)
ac lin 1 30meg 30meg
let inverse = v(probe)/v(inp)
let omega = 2*pi*30e6
let tau_sum = imag(inverse)/omega
let tau_product = (1-real(inverse))/omega^2
let tau_slow_ns = 1e9*(tau_sum+sqrt(tau_sum^2-4*tau_product))/2
let tau_fast_ns = 1e9*(tau_sum-sqrt(tau_sum^2-4*tau_product))/2
print tau_slow_ns tau_fast_ns

* even pattern
tran 0.5p 80n 0 1p
let diff = v(inp)-v(inn)
meas tran even_diff avg diff from=70n to=80n
meas tran inp_max max v(inp) from=70n to=80n
meas tran inp_min min v(inp) from=70n to=80n
meas tran diff_max max diff from=70n to=80n
meas tran diff_min min diff from=70n to=80n
let ripple_inp_uv = 1e6*(inp_max-inp_min)
let ripple_diff_uv = 1e6*(diff_max-diff_min)
print ripple_inp_uv ripple_diff_uv
set even_diff = $&even_diff

* even bits 1 ps longer, a 2 ps UI mismatch
alterparam width=53.5p
reset
tran 0.5p 80n 0 1p
let diff = v(inp)-v(inn)
meas tran shift_diff avg diff from=70n to=80n
meas tran settle_1 when diff=0.99*shift_diff rise=1
meas tran settle_01 when diff=0.999*shift_diff rise=1
let gain_mv_per_ps_mismatch = 1e3*(shift_diff-$even_diff)/2
print settle_1 settle_01 gain_mv_per_ps_mismatch

* swapped, then tied
let supply = v(vdd)[0]
alter vswap dc = supply
tran 0.5p 80n 0 1p
let diff = v(inp)-v(inn)
meas tran swap_diff avg diff from=70n to=80n
let swap_mv = 1e3*swap_diff
print swap_mv
let supply = v(vdd)[0]
alter vswap dc = 0
alter vshort dc = supply
tran 0.5p 80n 0 1p
let diff = v(inp)-v(inn)
meas tran short_diff avg diff from=70n to=80n
let short_mv = 1e3*short_diff
print short_mv v(short)[0] v(swap)[0]
quit
.endc
.end

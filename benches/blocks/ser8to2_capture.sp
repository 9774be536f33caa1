ser8to2 capture flop unit bench
.include header.spice
.include ../../spice/ser8to2.sp
.include ../../spice/tspc_div2.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* ck8 with the 17 ps edges of the DCC, first rising edge at 105 ps
Vck8 ck8 0 pulse(0 {vdd} 96.5p 17p 17p 45.5p 125p)
Vck8b ck8b 0 pulse({vdd} 0 96.5p 17p 17p 45.5p 125p)

* dividers as in tx_analog, both starting with q low while ck8 is low
Xdiv4 ck8 ck4 ck4b vdd vss tspc_div2
Xdiv2 ck4 ck2 ck2b vdd vss tspc_div2
.ic v(xdiv4.state)=0 v(xdiv4.sample)={vdd} v(xdiv4.precharge)={vdd} v(xdiv4.buffer)={vdd} v(xdiv4.drive_q)={vdd} v(xdiv4.drive_qb)=0 v(ck4)=0 v(ck4b)={vdd}
.ic v(xdiv2.state)=0 v(xdiv2.sample)={vdd} v(xdiv2.precharge)={vdd} v(xdiv2.buffer)={vdd} v(xdiv2.drive_q)={vdd} v(xdiv2.drive_qb)=0 v(ck2)=0 v(ck2b)={vdd}

* tx_core's ck2 pin, as on the lane
Cck2 ck2 0 8f

* Each d[k] toggles once a cycle with a 20 ps ramp, as the lane drives it, its change sliding by drift a
* cycle against the ck2 edge nearest it. The flops are staggered by an eighth of the drift and alternate
* in sense, so that each sense of d meets the edge every picosecond. The first run slides towards the
* edge from 85 ps before it (setup), the second from 85 ps after it (hold), and its 32 cycles cross the
* window at every locked corner. edge is the first rising edge of ck2 at tt.
.param edge=184p ramp=20p stagger=0.5p drift=4p start=-85p
Vd0 d0 0 pulse(0 {vdd} {edge+start+0*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})
Vd1 d1 0 pulse({vdd} 0 {edge+start+1*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})
Vd2 d2 0 pulse(0 {vdd} {edge+start+2*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})
Vd3 d3 0 pulse({vdd} 0 {edge+start+3*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})
Vd4 d4 0 pulse(0 {vdd} {edge+start+4*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})
Vd5 d5 0 pulse({vdd} 0 {edge+start+5*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})
Vd6 d6 0 pulse(0 {vdd} {edge+start+6*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})
Vd7 d7 0 pulse({vdd} 0 {edge+start+7*stagger-ramp/2} {ramp} {ramp} {500p+drift-ramp} {1000p+2*drift})

Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss ser8to2

* cml_mux data gates
Cpre_h pre_h 0 7f
Cpre_hb pre_hb 0 7f
Cpre_l pre_l 0 7f
Cpre_lb pre_lb 0 7f
Cmain_h main_h 0 7f
Cmain_hb main_hb 0 7f
Cmain_l main_l 0 7f
Cmain_lb main_lb 0 7f
Cpost_h post_h 0 7f
Cpost_hb post_hb 0 7f
Cpost_l post_l 0 7f
Cpost_lb post_lb 0 7f

.options method=gear reltol=3e-3 chgtol=1e-16 abstol=1e-10 klu
.tran 0.25p 16.2n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata capture_setup.dat v(vdd) v(ck2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xser.word0) v(xser.word1) v(xser.word2) v(xser.word3) v(xser.word4) v(xser.word5) v(xser.word6) v(xser.word7)

alterparam drift=-4p
alterparam start=85p
reset
run
wrdata capture_hold.dat v(vdd) v(ck2) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xser.word0) v(xser.word1) v(xser.word2) v(xser.word3) v(xser.word4) v(xser.word5) v(xser.word6) v(xser.word7)
echo "setup, hold and clock to output: python -m lieedgetx.capture on this folder"
.endc
.end

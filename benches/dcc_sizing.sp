dcc sizing bench: the dcc unit testbench's loads, trims 0, 31, 32, 64, 95, 96 and 127 in one run
.include header.spice
.include ../spice/dcc.sp
.include ../spice/tspc_div2.sp
.include ../spice/bias.sp

* a trim sizing estimate in a third of the unit testbench's time: each code holds for six periods
* and is read over the last four, the dividers and clock loads as in the unit testbench
Vsource source 0 pulse(0 {vdd} 0 10p 10p 55p 125p)
Rsource source ckin 50

* trim inputs, a code every 750 ps from 1.5 ns
Vt0 t0 0 pwl(0 0 1500p 0 1505p {vdd} 2250p {vdd} 2255p 0 3000p 0 3005p 0 3750p 0 3755p {vdd} 4500p {vdd} 4505p 0 5250p 0 5255p {vdd})
Vt1 t1 0 pwl(0 0 1500p 0 1505p {vdd} 2250p {vdd} 2255p 0 3000p 0 3005p 0 3750p 0 3755p {vdd} 4500p {vdd} 4505p 0 5250p 0 5255p {vdd})
Vt2 t2 0 pwl(0 0 1500p 0 1505p {vdd} 2250p {vdd} 2255p 0 3000p 0 3005p 0 3750p 0 3755p {vdd} 4500p {vdd} 4505p 0 5250p 0 5255p {vdd})
Vt3 t3 0 pwl(0 0 1500p 0 1505p {vdd} 2250p {vdd} 2255p 0 3000p 0 3005p 0 3750p 0 3755p {vdd} 4500p {vdd} 4505p 0 5250p 0 5255p {vdd})
Vt4 t4 0 pwl(0 0 1500p 0 1505p {vdd} 2250p {vdd} 2255p 0 3000p 0 3005p 0 3750p 0 3755p {vdd} 4500p {vdd} 4505p 0 5250p 0 5255p {vdd})
Vt5 t5 0 pwl(0 0 1500p 0 1505p 0 2250p 0 2255p {vdd} 3000p {vdd} 3005p 0 3750p 0 3755p 0 4500p 0 4505p {vdd} 5250p {vdd} 5255p {vdd})
Vt6 t6 0 pwl(0 0 1500p 0 1505p 0 2250p 0 2255p 0 3000p 0 3005p {vdd} 3750p {vdd} 3755p {vdd} 4500p {vdd} 4505p {vdd} 5250p {vdd} 5255p {vdd})

Vsupply vdd 0 {vdd}
Vdd_dcc vdd_dcc 0 {vdd}
Vdd_first vdd_first 0 {vdd}
Vdd_second vdd_second 0 {vdd}
Ibias 0 ibias 100u
Rbias ibias 0 200k
Xbias ibias 0 vbn vdd 0 bias
Xdcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd_dcc 0 dcc
Cck8 ck8 0 30f
Cck8b ck8b 0 30f
Xa1 ck8 ck4_a ck4b_a vdd_first 0 tspc_div2
Xa2 ck4_a ck2_a ck2b_a vdd_second 0 tspc_div2
Xb1 ck8 ck4_b ck4b_b vdd 0 tspc_div2
Xb2 ck4_b ck2_b ck2b_b vdd 0 tspc_div2
Ca4 ck4_a 0 6f
Ca4b ck4b_a 0 6f
Ca2 ck2_a 0 8f
Ca2b ck2b_a 0 8f
Cb4 ck4_b 0 6f
Cb4b ck4b_b 0 6f
Cb2 ck2_b 0 8f
Cb2b ck2b_b 0 8f
.ic v(xa1.state)=0 v(xa1.sample)={vdd} v(xa1.precharge)={vdd} v(xa1.buffer)={vdd} v(xa1.drive_q)={vdd} v(xa1.drive_qb)=0
.ic v(xa2.state)=0 v(xa2.sample)={vdd} v(xa2.precharge)={vdd} v(xa2.buffer)={vdd} v(xa2.drive_q)={vdd} v(xa2.drive_qb)=0
.ic v(xb1.state)={vdd} v(xb1.sample)=0 v(xb1.precharge)={vdd} v(xb1.buffer)=0 v(xb1.drive_q)=0 v(xb1.drive_qb)={vdd}
.ic v(xb2.state)={vdd} v(xb2.sample)=0 v(xb2.precharge)=0 v(xb2.buffer)=0 v(xb2.drive_q)=0 v(xb2.drive_qb)={vdd}
.ic v(ck4_a)=0 v(ck4b_a)={vdd} v(ck2_a)=0 v(ck2b_a)={vdd} v(ck4_b)={vdd} v(ck4b_b)=0 v(ck2_b)={vdd} v(ck2b_b)=0
.option klu
.control
let supply = @vsupply[dc]
let half = 0.5*supply
set supply = "$&supply"
set half = "$&half"

* ui mismatch at each code, clock high 65 ps
tran 0.25p 6000p
meas tran r0 when v(ck8)=$half rise=1 td=500p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r4 when v(ck8)=$half rise=5 td=500p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_65_trim_0_ps = $&mismatch"
meas tran r0 when v(ck8)=$half rise=1 td=1625p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=1625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=1625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=1625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=1625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r4 when v(ck8)=$half rise=5 td=1625p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_65_trim_31_ps = $&mismatch"
meas tran r0 when v(ck8)=$half rise=1 td=2375p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=2375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=2375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=2375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=2375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r4 when v(ck8)=$half rise=5 td=2375p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_65_trim_32_ps = $&mismatch"
meas tran r0 when v(ck8)=$half rise=1 td=3125p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=3125p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=3125p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=3125p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=3125p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r4 when v(ck8)=$half rise=5 td=3125p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_65_trim_64_ps = $&mismatch"
meas tran r0 when v(ck8)=$half rise=1 td=3875p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=3875p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=3875p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=3875p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=3875p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r4 when v(ck8)=$half rise=5 td=3875p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_65_trim_95_ps = $&mismatch"
meas tran r0 when v(ck8)=$half rise=1 td=4625p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=4625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=4625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=4625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=4625p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r4 when v(ck8)=$half rise=5 td=4625p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_65_trim_96_ps = $&mismatch"
meas tran r0 when v(ck8)=$half rise=1 td=5375p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=5375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=5375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=5375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=5375p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r4 when v(ck8)=$half rise=5 td=5375p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_65_trim_127_ps = $&mismatch"

* trim 64 with the clock high 60 ps, for the path's own mismatch
alter @vsource[pulse] = [ 0 $supply 0 10p 10p 50p 125p ]
alter @vt0[pwl] = [ 0 0 1n 0 ]
alter @vt1[pwl] = [ 0 0 1n 0 ]
alter @vt2[pwl] = [ 0 0 1n 0 ]
alter @vt3[pwl] = [ 0 0 1n 0 ]
alter @vt4[pwl] = [ 0 0 1n 0 ]
alter @vt5[pwl] = [ 0 0 1n 0 ]
alter @vt6[pwl] = [ 0 $supply 1n $supply ]
tran 0.25p 1100p
let high = 0
meas tran r when v(ck8)=$half rise=1 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=2 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=3 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r when v(ck8)=$half rise=4 td=500p
meas tran f when v(ck8)=$half fall=1 td=r
let high = high + f - r
meas tran r0 when v(ck8)=$half rise=1 td=500p
meas tran r4 when v(ck8)=$half rise=5 td=500p
let mismatch = (2*high/4 - (r4 - r0)/4)*1e12
echo "mismatch_60_trim_64_ps = $&mismatch"
quit
.endc
.end

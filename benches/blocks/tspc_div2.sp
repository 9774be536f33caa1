tspc_div2 unit bench
.include header.spice
.include ../../spice/tspc_div2.sp

* 8 GHz clock with 10 ps edges and even duty
Vclock ck 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)
Vsupply vdd 0 {vdd}

* chain a: both dividers start in state 0, supplies split for current
Vdd_a1 vdd_a1 0 {vdd}
Vdd_a2 vdd_a2 0 {vdd}
Xa1 ck ck4_a ck4b_a vdd_a1 0 tspc_div2
Xa2 ck4_a ck2_a ck2b_a vdd_a2 0 tspc_div2
Ca4 ck4_a 0 6f
Ca4b ck4b_a 0 6f
Ca2 ck2_a 0 8f
Ca2b ck2b_a 0 8f

* chain b: first in state 0, second in state 1
Xb1 ck ck4_b ck4b_b vdd 0 tspc_div2
Xb2 ck4_b ck2_b ck2b_b vdd 0 tspc_div2
Cb4 ck4_b 0 6f
Cb4b ck4b_b 0 6f
Cb2 ck2_b 0 8f
Cb2b ck2b_b 0 8f

* chain c: first in state 1, second in state 0 with its clock high
Xc1 ck ck4_c ck4b_c vdd 0 tspc_div2
Xc2 ck4_c ck2_c ck2b_c vdd 0 tspc_div2
Cc4 ck4_c 0 6f
Cc4b ck4b_c 0 6f
Cc2 ck2_c 0 8f
Cc2b ck2b_c 0 8f

* chain d: both in state 1
Xd1 ck ck4_d ck4b_d vdd 0 tspc_div2
Xd2 ck4_d ck2_d ck2b_d vdd 0 tspc_div2
Cd4 ck4_d 0 6f
Cd4b ck4b_d 0 6f
Cd2 ck2_d 0 8f
Cd2b ck2b_d 0 8f

* start states with the clock low
.ic v(xa1.state)=0 v(xa1.sample)={vdd} v(xa1.precharge)={vdd} v(xa1.buffer)={vdd} v(xa1.drive_q)={vdd} v(xa1.drive_qb)=0 v(ck4_a)=0 v(ck4b_a)={vdd}
.ic v(xb1.state)=0 v(xb1.sample)={vdd} v(xb1.precharge)={vdd} v(xb1.buffer)={vdd} v(xb1.drive_q)={vdd} v(xb1.drive_qb)=0 v(ck4_b)=0 v(ck4b_b)={vdd}
.ic v(xc1.state)={vdd} v(xc1.sample)=0 v(xc1.precharge)={vdd} v(xc1.buffer)=0 v(xc1.drive_q)=0 v(xc1.drive_qb)={vdd} v(ck4_c)={vdd} v(ck4b_c)=0
.ic v(xd1.state)={vdd} v(xd1.sample)=0 v(xd1.precharge)={vdd} v(xd1.buffer)=0 v(xd1.drive_q)=0 v(xd1.drive_qb)={vdd} v(ck4_d)={vdd} v(ck4b_d)=0
.ic v(xa2.state)=0 v(xa2.sample)={vdd} v(xa2.precharge)={vdd} v(xa2.buffer)={vdd} v(xa2.drive_q)={vdd} v(xa2.drive_qb)=0 v(ck2_a)=0 v(ck2b_a)={vdd}
.ic v(xb2.state)={vdd} v(xb2.sample)=0 v(xb2.precharge)={vdd} v(xb2.buffer)=0 v(xb2.drive_q)=0 v(xb2.drive_qb)={vdd} v(ck2_b)={vdd} v(ck2b_b)=0

* start states with the clock high
.ic v(xc2.state)=0 v(xc2.sample)=0 v(xc2.precharge)={vdd} v(xc2.buffer)={vdd} v(xc2.drive_q)={vdd} v(xc2.drive_qb)=0 v(ck2_c)=0 v(ck2b_c)={vdd}
.ic v(xd2.state)={vdd} v(xd2.sample)=0 v(xd2.precharge)=0 v(xd2.buffer)=0 v(xd2.drive_q)=0 v(xd2.drive_qb)={vdd} v(ck2_d)={vdd} v(ck2b_d)=0

.tran 0.25p 2.2n

.control
run
let half = 0.5*v(vdd)[0]

* clock to output delay
foreach output ck4_a ck4b_a
  foreach edge rise fall
    meas tran t_out when v($output)=half $edge=5
    meas tran t_clock when v(ck)=half rise=last to=t_out
    let delay = (t_out - t_clock)*1e12
    echo delay_{$output}_{$edge}_ps = $&delay
  end
end
foreach output ck2_a ck2b_a
  foreach edge rise fall
    meas tran t_out when v($output)=half $edge=3
    meas tran t_clock when v(ck4_a)=half rise=last to=t_out
    let delay = (t_out - t_clock)*1e12
    echo delay_{$output}_{$edge}_ps = $&delay
  end
end

* division check on every chain
foreach chain a b c d
  foreach output ck4_{$chain} ck2_{$chain}
    meas tran t_first when v($output)=half rise=2
    meas tran t_last when v($output)=half rise=4
    meas tran t_clock when v(ck)=half rise=last to=t_last
    let period = (t_last - t_first)*0.5e12
    let phase = (t_last - t_clock)*1e12
    echo period_{$output}_ps = $&period phase_to_ck_ps = $&phase
  end
  meas tran level_start find v(ck4_$chain) at=1p
  meas tran t_start when v(ck4_$chain)=half cross=1
  let t_start = t_start*1e12
  echo chain_$chain ck4 starts at $&level_start V and first crosses half supply at $&t_start ps
end

* output edges, 20 to 80 percent
let edge_low = 0.2*v(vdd)[0]
let edge_high = 0.8*v(vdd)[0]
meas tran ck4_rise_time trig v(ck4_a) val=edge_low rise=3 targ v(ck4_a) val=edge_high rise=3
meas tran ck4_fall_time trig v(ck4_a) val=edge_high fall=3 targ v(ck4_a) val=edge_low fall=3
meas tran ck2_rise_time trig v(ck2_a) val=edge_low rise=2 targ v(ck2_a) val=edge_high rise=2

* supply current over eight clock periods
meas tran current_first avg i(vdd_a1) from=1.055n to=2.055n
meas tran current_second avg i(vdd_a2) from=1.055n to=2.055n
let first_ua = -current_first*1e6
let second_ua = -current_second*1e6
echo current_first_divider_ua = $&first_ua
echo current_second_divider_ua = $&second_ua
quit
.endc
.end

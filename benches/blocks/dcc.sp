dcc unit bench with both dividers
.include header.spice
.include ../../spice/dcc.sp
.include ../../spice/tspc_div2.sp
.include ../../spice/bias.sp

* bench clock: 50 ohm source, 10 ps edges, 65 ps high and 60 ps low at half supply
Vsource source 0 pulse(0 {vdd} 0 10p 10p 55p 125p)
Rsource source ckin 50

* trim inputs, set by the control loop
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 {vdd}

* separate supplies for current
Vsupply vdd 0 {vdd}
Vdd_dcc vdd_dcc 0 {vdd}
Vdd_first vdd_first 0 {vdd}
Vdd_second vdd_second 0 {vdd}

* bench bias current, as the lane's; the bias block stays disabled, as before the logic enables it
Ibias 0 ibias 100u
Rbias ibias 0 200k
Xbias ibias 0 vbn vdd 0 bias

Xdcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd_dcc 0 dcc

* ser8to2 latches and cml_clkbuf
Cck8 ck8 0 30f
Cck8b ck8b 0 30f

* divider chain a starts in state 0, chain b in state 1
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

* ck8 starts low, so chain b's second divider starts with its clock high
.ic v(xa1.state)=0 v(xa1.sample)={vdd} v(xa1.precharge)={vdd} v(xa1.buffer)={vdd} v(xa1.drive_q)={vdd} v(xa1.drive_qb)=0
.ic v(xa2.state)=0 v(xa2.sample)={vdd} v(xa2.precharge)={vdd} v(xa2.buffer)={vdd} v(xa2.drive_q)={vdd} v(xa2.drive_qb)=0
.ic v(xb1.state)={vdd} v(xb1.sample)=0 v(xb1.precharge)={vdd} v(xb1.buffer)=0 v(xb1.drive_q)=0 v(xb1.drive_qb)={vdd}
.ic v(xb2.state)={vdd} v(xb2.sample)=0 v(xb2.precharge)=0 v(xb2.buffer)=0 v(xb2.drive_q)=0 v(xb2.drive_qb)={vdd}
.ic v(ck4_a)=0 v(ck4b_a)={vdd} v(ck2_a)=0 v(ck2b_a)={vdd} v(ck4_b)={vdd} v(ck4b_b)=0 v(ck2_b)={vdd} v(ck2b_b)=0

* klu clears the singular first iteration that sparse 1.3 reports on the divider start states at tt, not yet at ss
.option klu
.tran 0.25p 1.6n

.control
let supply = @vsupply[dc]
let half = 0.5*supply
set supply = "$&supply"
set half = "$&half"
let edge_low = 0.2*supply
let edge_high = 0.8*supply
set edge_low = "$&edge_low"
set edge_high = "$&edge_high"

* ui mismatch: mean high minus mean low of ck8 over eight periods after 0.5 ns
foreach input 65 60
  if $input = 60
    alter @vsource[pulse] = [ 0 $supply 0 10p 10p 50p 125p ]
    set codes = ( 64 84 )
  else
    set codes = ( 0 31 32 62 63 64 65 66 95 96 127 )
  end
  foreach code $codes
    let bits = $code
    foreach bit 0 1 2 3 4 5 6
      let level = (bits - 2*floor(bits/2))*$supply
      alter vt$bit dc = level
      let bits = floor(bits/2)
    end
    run
    let high = 0
    foreach k 1 2 3 4 5 6 7 8
      meas tran r when v(ck8)=$half rise=$k td=0.5n
      meas tran f when v(ck8)=$half fall=1 td=r
      let high = high + f - r
      if $k = 1
        let r_first = r
      end
    end
    meas tran r_last when v(ck8)=$half rise=9 td=0.5n
    let period = (r_last - r_first)/8
    let mismatch = (2*high/8 - period)*1e12
    echo "mismatch_{$input}_trim_{$code}_ps = $&mismatch"
  end
end

* the last run is the 60/65 input at trim 84
meas tran r when v(ck8)=$half rise=1 td=0.5n
meas tran rb when v(ck8b)=$half fall=1 td=r-20p
meas tran f when v(ck8)=$half fall=1 td=r
meas tran fb when v(ck8b)=$half rise=1 td=f-20p
meas tran source_rise when v(ckin)=$half rise=1 td=r-125p
let skew_rise = (rb - r)*1e12
let skew_fall = (fb - f)*1e12
let delay = (r - source_rise)*1e12
echo "ck8b_skew_rising_ps = $&skew_rise"
echo "ck8b_skew_falling_ps = $&skew_fall"
echo "ckin_to_ck8_delay_ps = $&delay"
meas tran rise_start when v(ck8)=$edge_low rise=1 td=0.5n
meas tran rise_end when v(ck8)=$edge_high rise=1 td=rise_start
meas tran fall_start when v(ck8)=$edge_high fall=1 td=0.5n
meas tran fall_end when v(ck8)=$edge_low fall=1 td=fall_start
let rise_time = (rise_end - rise_start)*1e12
let fall_time = (fall_end - fall_start)*1e12
echo "ck8_rise_ps = $&rise_time"
echo "ck8_fall_ps = $&fall_time"

* dividers from both start states
foreach chain a b
  meas tran t_first when v(ck4_$chain)=$half rise=2
  meas tran t_last when v(ck4_$chain)=$half rise=4
  meas tran t_clock when v(ck8)=$half rise=last to=t_last
  let period = (t_last - t_first)*0.5e12
  let phase = (t_last - t_clock)*1e12
  echo "chain_{$chain}_ck4_period_ps = $&period"
  echo "chain_{$chain}_ck4_after_ck8_ps = $&phase"
  meas tran t_first when v(ck2_$chain)=$half rise=1
  meas tran t_last when v(ck2_$chain)=$half rise=2
  meas tran t_clock when v(ck4_$chain)=$half rise=last to=t_last
  let period = (t_last - t_first)*1e12
  let phase = (t_last - t_clock)*1e12
  echo "chain_{$chain}_ck2_period_ps = $&period"
  echo "chain_{$chain}_ck2_after_ck4_ps = $&phase"
  meas tran ck4_start find v(ck4_$chain) at=1p
  meas tran ck2_start find v(ck2_$chain) at=1p
  echo "chain_{$chain}_ck4_start_v = $&ck4_start"
  echo "chain_{$chain}_ck2_start_v = $&ck2_start"
end

* delay from ck8 to the first divider outputs
foreach output ck4_a ck4b_a
  foreach edge rise fall
    meas tran t_out when v($output)=$half $edge=3
    meas tran t_clock when v(ck8)=$half rise=last to=t_out
    let delay = (t_out - t_clock)*1e12
    echo "delay_ck8_to_{$output}_{$edge}_ps = $&delay"
  end
end
foreach output ck2_a ck2b_a
  foreach edge rise fall
    meas tran t_out when v($output)=$half $edge=2
    meas tran t_clock when v(ck4_a)=$half rise=last to=t_out
    let delay = (t_out - t_clock)*1e12
    echo "delay_ck4_to_{$output}_{$edge}_ps = $&delay"
  end
end

* supply current over eight periods
foreach rail vdd_dcc vdd_first vdd_second
  meas tran current avg i($rail) from=0.5n to=1.5n
  let microamp = -current*1e6
  echo "current_{$rail}_ua = $&microamp"
end
quit
.endc
.end

strongarm unit bench
.include header.spice
.include ../../spice/duty_det.sp
.include ../../spice/strongarm.sp

* every node 1 G to ground, as in the model's comparator deck
.options rshunt=1e9

* common mode of the pad: half of the 8 mA through the 52 ohm termination
.param vcm={vdd-4e-3*52*rfac}
.param toggle=0
Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vlow low 0 0
Vost0 ost0 0 0
Vost1 ost1 0 0
Vost2 ost2 0 0
Vost3 ost3 0 0
Vost4 ost4 0 0
Vost5 ost5 0 {vdd}

* the trim kicks the inputs through their filter capacitors, so the trip points are taken behind
* the detector, its pads held about the common mode
Vpad_p txp 0 {vcm}
Vpad_n txn 0 {vcm}
Vstrobe_n strobe_n 0 pwl(0 {vdd} 10p 0)
Nstrobe_p strobe strobe_n vbench vbench pmos_lvt nfin=4
Nstrobe_n strobe strobe_n 0 0 nmos_lvt nfin=4
Xdet txp txn low low inp inn vdd 0 duty_det
Xcmp inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd 0 strongarm
Cload decision 0 2f

* resolution: a second comparator at code 32 driven straight, its inputs toggled about its trip
* point while it is strobed every 4 ns
Vcommon common 0 {vcm}
Vhalf_p inp_trip common 0
Vhalf_n common inn_trip 0
Vtoggle_p inp_direct inp_trip pulse({toggle/2} {-toggle/2} 3.2n 10p 10p 3.99n 8n)
Vtoggle_n inn_trip inn_direct pulse({toggle/2} {-toggle/2} 3.2n 10p 10p 3.99n 8n)
Vstrobe_direct strobe_direct 0 0
Xcmp_direct inp_direct inn_direct strobe_direct ost0 ost1 ost2 ost3 ost4 ost5 decision_direct vdd 0 strongarm
Cload_direct decision_direct 0 2f

* decisions start low
.ic v(xcmp.hold_b)={vdd} v(xcmp_direct.hold_b)={vdd}

.control
save v(decision) v(inp) v(inn) v(txp) v(decision_direct) v(strobe_direct) v(vdd) i(vsupply)
op
let supply = v(vdd)
set supply = $&supply
let half_supply = supply/2
set half_supply = $&half_supply
let common = v(txp)
set common = $&common

* trip points at the comparator's input by bisection at the pads: 11 steps over +-128 mV at the
* ends, 11 over +-8 mV about code 32, where the steps are taken
foreach code 0 31 32 33 63
  let code = $code
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  let level = bit0*$supply
  alter vost0 dc = level
  let level = bit1*$supply
  alter vost1 dc = level
  let level = bit2*$supply
  alter vost2 dc = level
  let level = bit3*$supply
  alter vost3 dc = level
  let level = bit4*$supply
  alter vost4 dc = level
  let level = bit5*$supply
  alter vost5 dc = level
  set low = -0.128
  set high = 0.128
  if $code > 30
    if $code < 34
      set low = -0.008
      set high = 0.008
    end
  end
  set input_low = none
  set input_high = none
  repeat 11
    let middle = ($low + $high)/2
    set middle = $&middle
    let pad = $common + middle/2
    alter vpad_p dc = pad
    let pad = $common - middle/2
    alter vpad_n dc = pad
    tran 1p 250p 0 1p
    let final = v(decision)[length(v(decision))-1]
    let input = v(inp)[0] - v(inn)[0]
    if final > $half_supply
      set high = $middle
      set input_high = $&input
    else
      set low = $middle
      set input_low = $&input
    end
    destroy all
  end
  let trip_mv = 1e3*($input_low + $input_high)/2
  echo "trip_code_{$code}_mv = $&trip_mv"
end

* the straight comparator's own trip point at code 32, 11 steps over +-32 mV
alter vpad_p dc = $common
alter vpad_n dc = $common
alter @vstrobe_direct[pulse] = [ 0 $supply 50p 10p 10p 1.99n 4n ]
set low = -0.032
set high = 0.032
repeat 11
  let middle = ($low + $high)/2
  set middle = $&middle
  let half = middle/2
  alter vhalf_p dc = half
  alter vhalf_n dc = half
  tran 1p 250p 0 1p
  let final = v(decision_direct)[length(v(decision_direct))-1]
  if final > $half_supply
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let trip_direct = ($low + $high)/2
let trip_direct_mv = 1e3*trip_direct
echo "trip_direct_code_32_mv = $&trip_direct_mv"

* decision time for 0.4 mV about that trip point, five strobes
alterparam toggle=0.4m
reset
alter vost0 dc = 0
alter vost1 dc = 0
alter vost2 dc = 0
alter vost3 dc = 0
alter vost4 dc = 0
alter vost5 dc = $supply
alter vpad_p dc = $common
alter vpad_n dc = $common
alter @vstrobe_direct[pulse] = [ 0 $supply 200p 10p 10p 1.99n 4n ]
let half = trip_direct/2
alter vhalf_p dc = half
alter vhalf_n dc = half
tran 1p 20.2n 0 1p
let midway = $supply/2
meas tran delay1 trig v(strobe_direct) val=midway rise=1 targ v(decision_direct) val=midway cross=1
meas tran delay2 trig v(strobe_direct) val=midway rise=2 targ v(decision_direct) val=midway cross=2
meas tran delay3 trig v(strobe_direct) val=midway rise=3 targ v(decision_direct) val=midway cross=3
meas tran delay4 trig v(strobe_direct) val=midway rise=4 targ v(decision_direct) val=midway cross=4
meas tran delay5 trig v(strobe_direct) val=midway rise=5 targ v(decision_direct) val=midway cross=5
meas tran current avg i(vsupply) from=4.2n to=20.2n
compose delays values delay1 delay2 delay3 delay4 delay5
let delay_ps = 1e12*vecmax(delays)
let power_uw = -1e6*current*$supply
print delay_ps power_uw
quit
.endc
.end

strongarm unit bench
.include header.spice
.include ../../spice/strongarm.sp

* trim gates float in some operating-point iterations, so every node gets 1 G to ground
.options rshunt=1e9

* common mode of the pad: half of the 8 mA through the 52 ohm termination
.param vcm={vdd-4e-3*52*rfac}
.param toggle=0
Vsupply vdd 0 {vdd}
Vcommon common 0 {vcm}
Vhalf_p inp_trip common 0
Vhalf_n common inn_trip 0
Vtoggle_p inp inp_trip pulse({toggle/2} {-toggle/2} 3.2n 10p 10p 3.99n 8n)
Vtoggle_n inn_trip inn pulse({toggle/2} {-toggle/2} 3.2n 10p 10p 3.99n 8n)
Vstrobe strobe 0 pulse(0 {vdd} 0.2n 10p 10p 1.99n 4n)
Vost0 ost0 0 0
Vost1 ost1 0 0
Vost2 ost2 0 0
Vost3 ost3 0 0
Vost4 ost4 0 0
Vost5 ost5 0 {vdd}
Xcmp inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd 0 strongarm
Cload decision 0 2f

* decision starts low
.ic v(xcmp.hold_b)={vdd}

.control
save v(decision) v(strobe) v(vdd) i(vsupply)
op
let supply = v(vdd)
set supply = $&supply

* trip point by bisection over +-128 mV, 11 steps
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
  repeat 11
    let middle = ($low + $high)/2
    set middle = $&middle
    let half = middle/2
    alter vhalf_p dc = half
    alter vhalf_n dc = half
    tran 1p 2.2n 0 1p
    let final = v(decision)[length(v(decision))-1]
    if final > $supply/2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip_mv = 1e3*($low + $high)/2
  echo "trip_code_{$code}_mv = $&trip_mv"
  if $code = 32
    let trip = ($low + $high)/2
    set trip32 = $&trip
  end
end

* decision time for 0.4 mV about the code 32 trip point
alterparam toggle=0.4m
reset
alter vost0 dc = 0
alter vost1 dc = 0
alter vost2 dc = 0
alter vost3 dc = 0
alter vost4 dc = 0
alter vost5 dc = $supply
let half = $trip32/2
alter vhalf_p dc = half
alter vhalf_n dc = half
tran 1p 20.2n 0 1p
let midway = $supply/2
meas tran delay1 trig v(strobe) val=midway rise=1 targ v(decision) val=midway cross=1
meas tran delay2 trig v(strobe) val=midway rise=2 targ v(decision) val=midway cross=2
meas tran delay3 trig v(strobe) val=midway rise=3 targ v(decision) val=midway cross=3
meas tran delay4 trig v(strobe) val=midway rise=4 targ v(decision) val=midway cross=4
meas tran delay5 trig v(strobe) val=midway rise=5 targ v(decision) val=midway cross=5
meas tran current avg i(vsupply) from=4.2n to=20.2n
compose delays values delay1 delay2 delay3 delay4 delay5
let delay_ps = 1e12*vecmax(delays)
let power_uw = -1e6*current*$supply
print delay_ps power_uw
quit
.endc
.end

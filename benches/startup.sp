startup: clock path, dividers and bias from a supply ramp with the bench clock running
.include ../spice/dcc.sp
.include ../spice/tspc_div2.sp
.include ../spice/cml_clkbuf.sp
.include ../spice/cml_mux.sp
.include ../spice/bias.sp
.include ../spice/ffe_driver.sp
.include ../spice/pad.sp

.param ramp=1n ramp_delay=0
.csparam ramp_end={ramp_delay+ramp}

* supply ramp, the driver on its own source for its tail sum
Vdd vdd 0 pulse(0 {vdd} {ramp_delay} {ramp} {ramp} 1 2)
Vdriver vdd_driver 0 pulse(0 {vdd} {ramp_delay} {ramp} {ramp} 1 2)

* bench clock as the lane's, running from time zero
Vsource source 0 pulse(0 {vdd} 20p 10p 10p 55p 125p)
Rsource source ckin 50

* the bench current follows the supply, as a reference on the same supply would, and gives out within
* 50 mV of the supply as a pmos source does: an ideal source drove the pin 0.6 V above the ramping supply
Bbias 0 ibias i = 100u*v(vdd)/{vdd}*min(1, max(0, (v(vdd) - v(ibias))/50m))
Rbias ibias 0 200k

* logic outputs at their reset values: trim 64, codes 0, d[7:0] low
Xdcc ckin 0 0 0 0 0 0 vdd ibias ck8 ck8b vdd 0 dcc
Xdiv4 ck8 ck4 ck4b vdd 0 tspc_div2
Xdiv2 ck4 ck2 ck2b vdd 0 tspc_div2
Xclkbuf ck8 ck8b vbn clkp clkn vdd 0 cml_clkbuf
Xmux_pre vdd 0 vdd 0 clkp clkn vbn prep pren vdd 0 cml_mux
Xmux_main vdd 0 vdd 0 clkp clkn vbn mainp mainn vdd 0 cml_mux
Xmux_post vdd 0 vdd 0 clkp clkn vbn postp postn vdd 0 cml_mux
Xbias ibias en vbn vdd 0 bias
Xdrv mainp mainn prep pren postp postn 0 0 0 0 0 0 0 0 0 0 vbn txp txn vdd_driver 0 ffe_driver
Xpad txp txn vdd 0 pad

* tx_core's ck2 pin
Cck2 ck2 0 8f

* ser8to2 as its clock load: the gate fins of its flops, latches and muxes on each clock net, on one
* device a side. Its 522 devices took two thirds of the CPU and changed no figure by more than 3 ps.
* With d[7:0] low its streams stand still, so the muxes' data gates are tied to fixed levels
Nser_ck8_n 0 ck8 0 0 nmos_lvt nfin=26
Nser_ck8_p vdd ck8 vdd vdd pmos_lvt nfin=28
Nser_ck8b_n 0 ck8b 0 0 nmos_lvt nfin=28
Nser_ck8b_p vdd ck8b vdd vdd pmos_lvt nfin=26
Nser_ck4_n 0 ck4 0 0 nmos_lvt nfin=20
Nser_ck4_p vdd ck4 vdd vdd pmos_lvt nfin=18
Nser_ck4b_n 0 ck4b 0 0 nmos_lvt nfin=18
Nser_ck4b_p vdd ck4b vdd vdd pmos_lvt nfin=20
Nser_ck2_n 0 ck2 0 0 nmos_lvt nfin=36
Nser_ck2_p vdd ck2 vdd vdd pmos_lvt nfin=40
Nser_ck2b_n 0 ck2b 0 0 nmos_lvt nfin=40
Nser_ck2b_p vdd ck2b vdd vdd pmos_lvt nfin=36

* channel dc path and the floating far end, as in bench rout
Rline_p txp farp 1.2
Rline_n txn farn 1.2
Rterm farp farn 100

* seq's bias_en: a ck2 flop, low from reset, whose input rises when the supply is final, so en
* rises on the first ck2 edge after that, the earliest the logic can raise it.
* clk_delay stands for the logic's clock tree and flop
Vstart start 0 pulse(0 {vdd} {ramp_delay+ramp} 10p 10p 1 2)
Alogic_in [ck2 start] [ck2_logic start_logic] logic_in
Aenable start_logic ck2_logic null null en_logic null bias_enable
Alogic_out [en_logic] [en] logic_out
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model bias_enable d_dff(clk_delay=200p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.options method=gear klu

.control
* ck2 is settled from the rising edge after which every period to the end of the run is within
* 5 ps of 500 ps, at least three of them. The tail sum is averaged over 125 ps windows from time
* zero and settled from the end of the last window outside 2% of its final value, with at least
* 1 ns inside. Times are from time zero, the start of the supply ramp, and a quantity that has
* not settled in the run is given 1000 ns.
let period = 500e-12
let tolerance = 5e-12
let least_periods = 3
let ck8_period = 125e-12
let first_edge = 25e-12
let window = 125e-12
let span = 8
let band = 0.02
let unsettled_ns = 1000
* both runs end on a window boundary
let main_stop = 18e-9
let delayed_length = 4e-9

save v(vdd) v(ck8) v(ck4) v(ck2) i(vdriver)
let reached = vector(4)*0
let main_state = -1

* the main run, then runs with the ramp delayed by whole ck8 periods for the start states not reached.
* the dividers' phase follows the ramp, so each period of delay lowers the state by one
foreach delay 0 375 250 125
  let want = 0
  if $delay eq 0
    let want = 1
  else
    let target = main_state - $delay/125
    let target = target - 4*floor(target/4)
    if (main_state ge 0) & (target le 1)
      let want = 1 - reached[target]
    end
  end

  if want eq 1
    if $delay eq 0
      tran 2p $&main_stop
    else
      alterparam ramp_delay = {$delay}p
      reset
      let stop = ramp_end + delayed_length
      tran 2p $&stop
    end

    * rising edges and window boundaries between points k-1 and k, found at k-1
    let t = time
    let n = length(t)
    let half = 0.5*v(vdd)[n-1]
    let charge = integ(-i(vdriver))
    let c8 = v(ck8)
    let c4 = v(ck4)
    let c2 = v(ck2)
    let slots = floor(t/window)
    let up8 = (c8[1,n-1] ge half)*(c8[0,n-2] lt half)
    let up4 = (c4[1,n-1] ge half)*(c4[0,n-2] lt half)
    let up2 = (c2[1,n-1] ge half)*(c2[0,n-2] lt half)
    let boundary = slots[1,n-1] ne slots[0,n-2]
    let events = up8 + up4 + up2 + boundary
    let windows = floor(t[n-1]/window + 1e-3)
    let boundary_charge = vector(windows + 2)*0

    let last8 = -1
    let cause4 = -1
    let last2 = -1
    let settled_from = -1
    let good = 0
    let state = -1
    let steady = 0
    let k = 1
    while k lt n
      if events[k-1] gt 0
        let step = t[k] - t[k-1]
        if boundary[k-1] gt 0
          let slot = slots[k]
          let boundary_charge[slot] = charge[k-1] + (slot*window - t[k-1])*(charge[k] - charge[k-1])/step
        end
        if up8[k-1] gt 0
          let last8 = t[k-1] + (half - c8[k-1])*step/(c8[k] - c8[k-1])
        end
        if up4[k-1] gt 0
          let cause4 = last8
        end
        if up2[k-1] gt 0
          let rise = t[k-1] + (half - c2[k-1])*step/(c2[k] - c2[k-1])
          * the ck8 edge behind this ck2 edge, numbered from the bench clock's first: the lane's
          * start state 0 divides on edges 0, 4, 8 and state 1 on edges 3, 7, 11
          let edge = floor((cause4 - first_edge)/ck8_period)
          let now = -edge - 4*floor(-edge/4)
          if (last2 lt 0) | (abs(rise - last2 - period) gt tolerance)
            let settled_from = rise
            let good = 0
            let state = now
            let steady = 1
          else
            let good = good + 1
            let steady = steady*(now eq state)
          end
          let last2 = rise
        end
      end
      let k = k + 1
    end

    * division
    let divided = (good ge least_periods) & (t[n-1] - last2 le period + tolerance) & (steady eq 1)
    let state = state*divided - (1 - divided)
    if state ge 0
      let reached[state] = 1
    end

    if $delay eq 0
      let main_state = state
      let ck2_settle_ns = settled_from*1e9*divided + unsettled_ns*(1 - divided)
      let divider_state = state
      print ck2_settle_ns divider_state

      * final tail sum from the last three 1 ns spans, as a geometric approach where it still moves;
      * where it can't be trusted the last span's mean is printed
      let boundary_charge[windows] = charge[n-1]
      let means = (boundary_charge[1,windows] - boundary_charge[0,windows-1])/window
      let last = mean(means[windows - span, windows - 1])
      let middle = mean(means[windows - 2*span, windows - span - 1])
      let first = mean(means[windows - 3*span, windows - 2*span - 1])
      let change = last - middle
      let ratio = change/(middle - first + 1e-30)
      let quiet = abs(change) le 1e-3*abs(last)
      let geometric = (ratio gt 0) & (ratio le 0.8)
      let final = last*quiet + (last + change*ratio/(1 - ratio + 1e-30))*(1 - quiet)
      * a tail sum under 1 mA is a bias that never came on
      let trusted = (quiet | geometric) & (abs(final - last) le band*abs(final)) & (final gt 1e-3)

      let k = windows - 1
      let inside = 0
      while k ge 0
        if abs(means[k] - final) gt band*final
          break
        end
        let inside = inside + 1
        let k = k - 1
      end
      let settled = trusted & (inside ge span)
      let tail_settle_ns = (k + 1)*window*1e9*settled + unsettled_ns*(1 - settled)
      let tail_sum_ma = (final*trusted + last*(1 - trusted))*1e3
      print tail_settle_ns tail_sum_ma
    else
      echo divider_state_ramp_delay_{$delay}ps = $&state
    end
  end
end

let divider_states_reached = reached[0] + reached[1]
print divider_states_reached
.endc
.end

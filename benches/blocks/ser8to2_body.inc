.include ../../spice/ser8to2.sp

* divider delays from the rising edge before, swept in the control block
.param dly4=20p dly2=20p

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks, first ck8 rising edge at 105 ps
Vck8 ck8 0 pulse(0 {vdd} 100p 10p 10p 52.5p 125p)
Vck8b ck8b 0 pulse({vdd} 0 100p 10p 10p 52.5p 125p)
Vck4 ck4 0 pulse(0 {vdd} {97.5p+dly4} 15p 15p 110p 250p)
Vck4b ck4b 0 pulse({vdd} 0 {97.5p+dly4} 15p 15p 110p 250p)
Vck2 ck2 0 pulse(0 {vdd} {97.5p+dly4+dly2} 15p 15p 235p 500p)
Vck2b ck2b 0 pulse({vdd} 0 {97.5p+dly4+dly2} 15p 15p 235p 500p)

* prbs7 words, each changing at the ck2 falling edge before its capture
Vd0 d0 0 pwl(0 {0*vdd} 390p {0*vdd} 400p {0*vdd} 890p {0*vdd} 900p {0*vdd} 1390p {0*vdd} 1400p {1*vdd} 1890p {1*vdd} 1900p {0*vdd} 2390p {0*vdd} 2400p {1*vdd} 2890p {1*vdd} 2900p {0*vdd} 3390p {0*vdd} 3400p {0*vdd} 3890p {0*vdd} 3900p {0*vdd} 4390p {0*vdd} 4400p {1*vdd})
Vd1 d1 0 pwl(0 {0*vdd} 390p {0*vdd} 400p {0*vdd} 890p {0*vdd} 900p {0*vdd} 1390p {0*vdd} 1400p {1*vdd} 1890p {1*vdd} 1900p {0*vdd} 2390p {0*vdd} 2400p {1*vdd} 2890p {1*vdd} 2900p {1*vdd} 3390p {1*vdd} 3400p {0*vdd} 3890p {0*vdd} 3900p {0*vdd} 4390p {0*vdd} 4400p {1*vdd})
Vd2 d2 0 pwl(0 {0*vdd} 390p {0*vdd} 400p {0*vdd} 890p {0*vdd} 900p {1*vdd} 1390p {1*vdd} 1400p {1*vdd} 1890p {1*vdd} 1900p {1*vdd} 2390p {1*vdd} 2400p {1*vdd} 2890p {1*vdd} 2900p {1*vdd} 3390p {1*vdd} 3400p {0*vdd} 3890p {0*vdd} 3900p {1*vdd} 4390p {1*vdd} 4400p {0*vdd})
Vd3 d3 0 pwl(0 {0*vdd} 390p {0*vdd} 400p {0*vdd} 890p {0*vdd} 900p {0*vdd} 1390p {0*vdd} 1400p {1*vdd} 1890p {1*vdd} 1900p {0*vdd} 2390p {0*vdd} 2400p {0*vdd} 2890p {0*vdd} 2900p {1*vdd} 3390p {1*vdd} 3400p {0*vdd} 3890p {0*vdd} 3900p {0*vdd} 4390p {0*vdd} 4400p {1*vdd})
Vd4 d4 0 pwl(0 {0*vdd} 390p {0*vdd} 400p {1*vdd} 890p {1*vdd} 900p {1*vdd} 1390p {1*vdd} 1400p {0*vdd} 1890p {0*vdd} 1900p {1*vdd} 2390p {1*vdd} 2400p {1*vdd} 2890p {1*vdd} 2900p {1*vdd} 3390p {1*vdd} 3400p {1*vdd} 3890p {1*vdd} 3900p {0*vdd} 4390p {0*vdd} 4400p {1*vdd})
Vd5 d5 0 pwl(0 {0*vdd} 390p {0*vdd} 400p {1*vdd} 890p {1*vdd} 900p {0*vdd} 1390p {0*vdd} 1400p {0*vdd} 1890p {0*vdd} 1900p {1*vdd} 2390p {1*vdd} 2400p {0*vdd} 2890p {0*vdd} 2900p {1*vdd} 3390p {1*vdd} 3400p {1*vdd} 3890p {1*vdd} 3900p {1*vdd} 4390p {1*vdd} 4400p {0*vdd})
Vd6 d6 0 pwl(0 {1*vdd} 390p {1*vdd} 400p {0*vdd} 890p {0*vdd} 900p {0*vdd} 1390p {0*vdd} 1400p {1*vdd} 1890p {1*vdd} 1900p {0*vdd} 2390p {0*vdd} 2400p {1*vdd} 2890p {1*vdd} 2900p {0*vdd} 3390p {0*vdd} 3400p {1*vdd} 3890p {1*vdd} 3900p {0*vdd} 4390p {0*vdd} 4400p {1*vdd})
Vd7 d7 0 pwl(0 {0*vdd} 390p {0*vdd} 400p {0*vdd} 890p {0*vdd} 900p {0*vdd} 1390p {0*vdd} 1400p {0*vdd} 1890p {0*vdd} 1900p {0*vdd} 2390p {0*vdd} 2400p {0*vdd} 2890p {0*vdd} 2900p {1*vdd} 3390p {1*vdd} 3400p {0*vdd} 3890p {0*vdd} 3900p {0*vdd} 4390p {0*vdd} 4400p {0*vdd})

Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss ser8to2

* cml_mux data pair gates
Cl_pre_h pre_h vss 4f
Cl_pre_hb pre_hb vss 4f
Cl_pre_l pre_l vss 4f
Cl_pre_lb pre_lb vss 4f
Cl_main_h main_h vss 4f
Cl_main_hb main_hb vss 4f
Cl_main_l main_l vss 4f
Cl_main_lb main_lb vss 4f
Cl_post_h post_h vss 4f
Cl_post_hb post_hb vss 4f
Cl_post_l post_l vss 4f
Cl_post_lb post_lb vss 4f

.tran 0.5p 6.6n 0 1p
.control
compose first_delays values 20 10 10 30 30
compose second_delays values 20 10 30 10 30
let case = 0
while case < 5
  let dly4_ps = first_delays[case]
  let dly2_ps = second_delays[case]
  let dly4_s = dly4_ps*1e-12
  let dly2_s = dly2_ps*1e-12
  alterparam dly4=$&dly4_s
  alterparam dly2=$&dly2_s
  reset
  run
  wrdata streams_{$&dly4_ps}_{$&dly2_ps}.txt v(ck8) v(ck4) v(ck2) v(pre_h) v(pre_hb) v(pre_l) v(pre_lb) v(main_h) v(main_hb) v(main_l) v(main_lb) v(post_h) v(post_hb) v(post_l) v(post_lb) i(vdd) i(vck8) i(vck8b) i(vck4) i(vck2) i(vck4b) i(vck2b)
  let half = 0.5*v(vdd)[0]
  let last = length(time) - 1
  let before_last = last - 1
  let settled = time gt 1n

  * ck8 to each stream
  * The h streams leave latches that open on the falling edge of ck8, the l streams on the rising.
  let position = 0
  foreach stream pre_h pre_hb main_h main_hb post_h post_hb pre_l pre_lb main_l main_lb post_l post_lb
    if position < 6
      set edge = fall
    else
      set edge = rise
    end
    let above = v($stream) gt half
    let change = abs(above[1,$&last] - above[0,$&before_last])*settled[1,$&last]
    let edges = mean(change)*length(change)
    let earliest = 1e3
    let latest = -1e3
    if edges < 1
      echo error: $stream does not change
    end
    let k = 1
    while k <= edges
      meas tran t_stream when v($stream)=half cross=$&k td=1n
      meas tran t_clock when v(ck8)=half $edge=last to=t_stream
      let delay = (t_stream - t_clock)*1e12
      if delay < earliest
        let earliest = delay
      end
      if delay > latest
        let latest = delay
      end
      let k = k + 1
    end
    echo dly4 $&dly4_ps dly2 $&dly2_ps ck8_to_{$stream}_ps $&earliest to $&latest over $&edges edges
    let position = position + 1
  end

  * data path supply over eight ck2 periods
  meas tran supply avg i(vdd) from=2.6n to=6.6n
  let supply_ua = -supply*1e6
  echo dly4 $&dly4_ps dly2 $&dly2_ps supply_ua $&supply_ua
  let case = case + 1
end
.endc

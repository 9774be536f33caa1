ser8to2 unit bench
.include header.spice
.include ../../spice/ser8to2.sp
.include ../../spice/cml_clkbuf.sp
.include ../../spice/cml_mux.sp
.include ../../spice/bias.sp

* divider delays from the rising edge before, swept in the control block
.param dly4=20p dly2=20p

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks, ck8 with the 17 ps edges of the DCC, first rising edge at 105 ps
Vck8 ck8 0 pulse(0 {vdd} 96.5p 17p 17p 45.5p 125p)
Vck8b ck8b 0 pulse({vdd} 0 96.5p 17p 17p 45.5p 125p)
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

* the select path and the three muxes of tx_analog, on their own supply
Vload vload 0 {vdd}
Ib 0 ibias 100u
Rb ibias 0 200k
Xbias ibias vload vbn vload vss bias
Xclkbuf ck8 ck8b vbn clkp clkn vload vss cml_clkbuf
Xmux_pre pre_h pre_hb pre_l pre_lb clkp clkn vbn prep pren vload vss cml_mux
Xmux_main main_h main_hb main_l main_lb clkp clkn vbn mainp mainn vload vss cml_mux
Xmux_post post_h post_hb post_l post_lb clkp clkn vbn postp postn vload vss cml_mux

* driver inputs
Cprep prep vss 30f
Cpren pren vss 30f
Cmainp mainp vss 30f
Cmainn mainn vss 30f
Cpostp postp vss 30f
Cpostn postn vss 30f

.options method=gear reltol=3e-3 chgtol=1e-16 abstol=1e-10 klu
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
  wrdata streams_{$&dly4_ps}_{$&dly2_ps}.txt v(ck8) v(clkp) v(clkn) v(pre_h) v(pre_hb) v(pre_l) v(pre_lb) v(main_h) v(main_hb) v(main_l) v(main_lb) v(post_h) v(post_hb) v(post_l) v(post_lb) i(vdd)
  let half = 0.5*v(vdd)[0]
  let last = length(time) - 1
  let before_last = last - 1
  let settled = (time gt 1.2n)*(time lt 6.4n)
  let select = v(clkp) - v(clkn)

  * ck8 to each stream and its margin to the half in which its mux passes it
  * The h streams leave latches that open on the falling edge of ck8 and may move while the
  * select is low, the l streams follow the rising edge and may move while it is high.
  let position = 0
  foreach stream pre_h pre_hb main_h main_hb post_h post_hb pre_l pre_lb main_l main_lb post_l post_lb
    if position < 6
      set edge = fall
      set close = rise
    else
      set edge = rise
      set close = fall
    end
    let above = v($stream) gt half
    let change = abs(above[1,$&last] - above[0,$&before_last])*settled[1,$&last]
    let edges = mean(change)*length(change)
    if edges < 1
      echo error: $stream does not change
    end
    let earliest = 1e3
    let latest = -1e3
    let margin = 1e3
    let k = 1
    while k <= edges
      meas tran t_stream when v($stream)=half cross=$&k td=1.2n
      meas tran t_clock when v(ck8)=half $edge=last to=t_stream
      meas tran t_open when select=0 $edge=last to=t_stream
      meas tran t_shut when select=0 $close=last to=t_stream
      meas tran t_close when select=0 $close=1 from=t_stream
      let delay = (t_stream - t_clock)*1e12
      let side = (t_stream - t_open)*1e12
      if t_close - t_stream < t_stream - t_open
        let side = (t_close - t_stream)*1e12
      end
      if t_shut > t_open
        let side = (t_shut - t_stream)*1e12
      end
      if delay < earliest
        let earliest = delay
      end
      if delay > latest
        let latest = delay
      end
      if side < margin
        let margin = side
      end
      let k = k + 1
    end
    echo "{$stream} at dly4 $&dly4_ps dly2 $&dly2_ps over $&edges edges"
    echo "stream_delay_min_ps = $&earliest"
    echo "stream_delay_max_ps = $&latest"
    echo "select_margin_ps = $&margin"
    let position = position + 1
  end

  * serialiser supply over eight ck2 periods
  meas tran supply avg i(vdd) from=2.6n to=6.6n
  let supply_ua = -supply*1e6
  echo "supply at dly4 $&dly4_ps dly2 $&dly2_ps"
  echo "supply_ua = $&supply_ua"
  let case = case + 1
end
.endc
.end

cml_mux and cml_clkbuf unit bench
.include header.spice
.include ../../spice/cml_clkbuf.sp
.include ../../spice/cml_mux.sp
.include ../../spice/bias.sp

* supplies, one per block for its current
Vdd vdd 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}
Vdd_main vdd_main 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}
Vdd_post vdd_post 0 {vdd}

* bench bias current with its source resistance
Ibias vdd ibias 100u
Rbias vdd ibias 200k
Ven en 0 {vdd}
Xbias ibias en vbn vdd 0 bias

* 8 GHz clock, rising mid-edge at 100 ps + 125 ps k
Vck8 ck8 0 pulse(0 {vdd} 95p 10p 10p 52.5p 125p)
Vck8b ck8b 0 pulse({vdd} 0 95p 10p 10p 52.5p 125p)

* data streams, h changing in the middle of ck8 low, l in the middle of ck8 high
Vmain_h main_h 0 pwl(0p 0 438.75p 0 448.75p {vdd} 563.75p {vdd} 573.75p 0 688.75p 0
+ 698.75p {vdd} 813.75p {vdd} 823.75p 0 1188.75p 0 1198.75p {vdd} 1688.75p {vdd}
+ 1698.75p 0 1938.75p 0 1948.75p {vdd} 2063.75p {vdd} 2073.75p 0)
Vmain_hb main_hb 0 pwl(0p {vdd} 438.75p {vdd} 448.75p 0 563.75p 0 573.75p {vdd}
+ 688.75p {vdd} 698.75p 0 813.75p 0 823.75p {vdd} 1188.75p {vdd} 1198.75p 0 1688.75p 0
+ 1698.75p {vdd} 1938.75p {vdd} 1948.75p 0 2063.75p 0 2073.75p {vdd})
Vmain_l main_l 0 pwl(0p {vdd} 126.25p {vdd} 136.25p 0 251.25p 0 261.25p {vdd}
+ 501.25p {vdd} 511.25p 0 626.25p 0 636.25p {vdd} 1126.25p {vdd} 1136.25p 0 1251.25p 0
+ 1261.25p {vdd} 1501.25p {vdd} 1511.25p 0 1876.25p 0 1886.25p {vdd} 2126.25p {vdd}
+ 2136.25p 0 2251.25p 0 2261.25p {vdd} 2376.25p {vdd} 2386.25p 0)
Vmain_lb main_lb 0 pwl(0p 0 126.25p 0 136.25p {vdd} 251.25p {vdd} 261.25p 0 501.25p 0
+ 511.25p {vdd} 626.25p {vdd} 636.25p 0 1126.25p 0 1136.25p {vdd} 1251.25p {vdd}
+ 1261.25p 0 1501.25p 0 1511.25p {vdd} 1876.25p {vdd} 1886.25p 0 2126.25p 0 2136.25p {vdd}
+ 2251.25p {vdd} 2261.25p 0 2376.25p 0 2386.25p {vdd})
Vpre_h pre_h 0 pwl(0p {vdd} 63.75p {vdd} 73.75p 0 188.75p 0 198.75p {vdd} 438.75p {vdd}
+ 448.75p 0 563.75p 0 573.75p {vdd} 1063.75p {vdd} 1073.75p 0 1188.75p 0 1198.75p {vdd}
+ 1438.75p {vdd} 1448.75p 0 1813.75p 0 1823.75p {vdd} 2063.75p {vdd} 2073.75p 0 2188.75p 0
+ 2198.75p {vdd} 2313.75p {vdd} 2323.75p 0)
Vpre_hb pre_hb 0 pwl(0p 0 63.75p 0 73.75p {vdd} 188.75p {vdd} 198.75p 0 438.75p 0
+ 448.75p {vdd} 563.75p {vdd} 573.75p 0 1063.75p 0 1073.75p {vdd} 1188.75p {vdd}
+ 1198.75p 0 1438.75p 0 1448.75p {vdd} 1813.75p {vdd} 1823.75p 0 2063.75p 0 2073.75p {vdd}
+ 2188.75p {vdd} 2198.75p 0 2313.75p 0 2323.75p {vdd})
Vpre_l pre_l 0 pwl(0p 0 376.25p 0 386.25p {vdd} 501.25p {vdd} 511.25p 0 626.25p 0
+ 636.25p {vdd} 751.25p {vdd} 761.25p 0 1126.25p 0 1136.25p {vdd} 1626.25p {vdd}
+ 1636.25p 0 1876.25p 0 1886.25p {vdd} 2001.25p {vdd} 2011.25p 0 2376.25p 0 2386.25p {vdd})
Vpre_lb pre_lb 0 pwl(0p {vdd} 376.25p {vdd} 386.25p 0 501.25p 0 511.25p {vdd}
+ 626.25p {vdd} 636.25p 0 751.25p 0 761.25p {vdd} 1126.25p {vdd} 1136.25p 0 1626.25p 0
+ 1636.25p {vdd} 1876.25p {vdd} 1886.25p 0 2001.25p 0 2011.25p {vdd} 2376.25p {vdd}
+ 2386.25p 0)
Vpost_h post_h 0 pwl(0p 0 63.75p 0 73.75p {vdd} 188.75p {vdd} 198.75p 0 313.75p 0
+ 323.75p {vdd} 563.75p {vdd} 573.75p 0 688.75p 0 698.75p {vdd} 1188.75p {vdd} 1198.75p 0
+ 1313.75p 0 1323.75p {vdd} 1563.75p {vdd} 1573.75p 0 1938.75p 0 1948.75p {vdd}
+ 2188.75p {vdd} 2198.75p 0 2313.75p 0 2323.75p {vdd})
Vpost_hb post_hb 0 pwl(0p {vdd} 63.75p {vdd} 73.75p 0 188.75p 0 198.75p {vdd}
+ 313.75p {vdd} 323.75p 0 563.75p 0 573.75p {vdd} 688.75p {vdd} 698.75p 0 1188.75p 0
+ 1198.75p {vdd} 1313.75p {vdd} 1323.75p 0 1563.75p 0 1573.75p {vdd} 1938.75p {vdd}
+ 1948.75p 0 2188.75p 0 2198.75p {vdd} 2313.75p {vdd} 2323.75p 0)
Vpost_l post_l 0 pwl(0p 0 501.25p 0 511.25p {vdd} 626.25p {vdd} 636.25p 0 751.25p 0
+ 761.25p {vdd} 876.25p {vdd} 886.25p 0 1251.25p 0 1261.25p {vdd} 1751.25p {vdd}
+ 1761.25p 0 2001.25p 0 2011.25p {vdd} 2126.25p {vdd} 2136.25p 0)
Vpost_lb post_lb 0 pwl(0p {vdd} 501.25p {vdd} 511.25p 0 626.25p 0 636.25p {vdd}
+ 751.25p {vdd} 761.25p 0 876.25p 0 886.25p {vdd} 1251.25p {vdd} 1261.25p 0 1751.25p 0
+ 1761.25p {vdd} 2001.25p {vdd} 2011.25p 0 2126.25p 0 2136.25p {vdd})

Xclock ck8 ck8b vbn clkp clkn vdd_clock 0 cml_clkbuf
Xmain main_h main_hb main_l main_lb clkp clkn vbn mainp mainn vdd_main 0 cml_mux
Xpre pre_h pre_hb pre_l pre_lb clkp clkn vbn prep pren vdd_pre 0 cml_mux
Xpost post_h post_hb post_l post_lb clkp clkn vbn postp postn vdd_post 0 cml_mux

* driver gate loads, 0.034 fF a fin of rvt pair between on and off
Cmainp mainp 0 65f
Cmainn mainn 0 65f
Cprep prep 0 9f
Cpren pren 0 9f
Cpostp postp 0 26f
Cpostn postn 0 26f

.control
save all @n.xclock.ntail[vdssat] @n.xmain.ntail[vdssat] @n.xpre.ntail[vdssat] @n.xpost.ntail[vdssat]
tran 0.5p 2350p 0 0.5p

* resample on the 0.5 ps grid so that UI centres can be indexed
linearize
let supply = v(vdd)[0]
let half = supply / 2

* clock levels
meas tran clkp_high max v(clkp) from=1100p to=2100p
meas tran clkp_low min v(clkp) from=1100p to=2100p
meas tran clkn_high max v(clkn) from=1100p to=2100p
meas tran clkn_low min v(clkn) from=1100p to=2100p
let clock_swing = clkp_high - clkp_low
print clock_swing

* ck8 edge to select crossing
let clock_diff = v(clkp) - v(clkn)
meas tran clock_delay_rise trig v(ck8) val=$&half rise=1 td=1080p targ clock_diff val=0 rise=1 td=1080p
meas tran clock_delay_fall trig v(ck8) val=$&half fall=1 td=1142.5p targ clock_diff val=0 fall=1 td=1142.5p

* settled levels at the ends of five ones and four zeros
meas tran main_high find v(mainp) at=1537.5p
meas tran main_low find v(mainp) at=1912.5p
meas tran pre_high find v(prep) at=1475p
meas tran pre_low find v(prep) at=1850p
meas tran post_high find v(postp) at=1600p
meas tran post_low find v(postp) at=1975p
let main_swing = main_high - main_low
let main_cm = (main_high + main_low) / 2
let pre_swing = pre_high - pre_low
let pre_cm = (pre_high + pre_low) / 2
let post_swing = post_high - post_low
print main_swing main_cm pre_swing pre_cm post_swing

* peaks including the kicks from unselected data
meas tran main_peak max v(mainp) from=1100p to=2100p
meas tran main_dip min v(mainp) from=1100p to=2100p
meas tran pre_peak max v(prep) from=1100p to=2100p
meas tran pre_dip min v(prep) from=1100p to=2100p
let main_kick_up = main_peak - main_high
let main_kick_down = main_low - main_dip
print main_kick_up main_kick_down

* edges after five ones and two zeros
let v20 = main_low + 0.2 * main_swing
let v80 = main_low + 0.8 * main_swing
meas tran main_rise trig v(mainp) val=$&v20 rise=1 td=1205p targ v(mainp) val=$&v80 rise=1 td=1205p
meas tran main_fall trig v(mainp) val=$&v80 fall=1 td=1517.5p targ v(mainp) val=$&v20 fall=1 td=1517.5p
let v20 = pre_low + 0.2 * pre_swing
let v80 = pre_low + 0.8 * pre_swing
meas tran pre_rise trig v(prep) val=$&v20 rise=1 td=1142.5p targ v(prep) val=$&v80 rise=1 td=1142.5p
meas tran pre_fall trig v(prep) val=$&v80 fall=1 td=1455p targ v(prep) val=$&v20 fall=1 td=1455p

* ck8 edge to output crossing
let main_diff = v(mainp) - v(mainn)
let pre_diff = v(prep) - v(pren)
let post_diff = v(postp) - v(postn)
meas tran main_delay_rise trig v(ck8) val=$&half rise=1 td=1205p targ main_diff val=0 cross=1 td=1205p
meas tran main_delay_fall trig v(ck8) val=$&half fall=1 td=1517.5p targ main_diff val=0 cross=1 td=1517.5p
meas tran pre_delay_fall trig v(ck8) val=$&half fall=1 td=1142.5p targ pre_diff val=0 cross=1 td=1142.5p
meas tran pre_delay_rise trig v(ck8) val=$&half rise=1 td=1455p targ pre_diff val=0 cross=1 td=1455p
meas tran post_delay_fall trig v(ck8) val=$&half fall=1 td=1267.5p targ post_diff val=0 cross=1 td=1267.5p

* supply currents over eight cycles
meas tran i_clock avg i(Vdd_clock) from=1100p to=2100p
meas tran i_main avg i(Vdd_main) from=1100p to=2100p
meas tran i_pre avg i(Vdd_pre) from=1100p to=2100p
meas tran i_post avg i(Vdd_post) from=1100p to=2100p
let i_total = -(i_clock + i_main + i_pre + i_post)
let power = i_total * supply
print i_total power

* tails over eight cycles: mean VDS and VDSAT, the least VDS over VDSAT at the centres of the sixteen
* half periods, and its least at any instant, which the ck8 crossing sets in the clock buffer
foreach stage clock main pre post
  let tail_vds = v(x{$stage}.tail)
  let tail_vdsat = @n.x{$stage}.ntail[vdssat]
  let tail_margin = tail_vds - tail_vdsat
  let {$stage}_tail_vds_v = mean(tail_vds[2200,4200])
  let {$stage}_tail_vdsat_v = mean(tail_vdsat[2200,4200])
  let {$stage}_tail_margin_v = 1e3
  let half_period = 0
  while half_period < 16
    let index = 2262 + 125*half_period
    let settled = tail_margin[index]
    let {$stage}_tail_margin_v = {$stage}_tail_margin_v*({$stage}_tail_margin_v le settled) + settled*({$stage}_tail_margin_v gt settled)
    let half_period = half_period + 1
  end
  let {$stage}_tail_dip_v = vecmin(tail_margin[2200,4200])
  print {$stage}_tail_vds_v {$stage}_tail_vdsat_v {$stage}_tail_margin_v {$stage}_tail_dip_v
end

* sampled differential output at the centre of each UI
compose main_bits values 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1
compose pre_bits values 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose post_bits values 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1
let lag = (main_delay_rise + main_delay_fall) / 2
let bit_errors = 0
let n = 16
echo "ui  time_ps  main bit diff  pre bit diff  post bit diff"
while n < 32
  let j = n - 16
  let time = 100e-12 + 62.5e-12 * n + 31.25e-12 + lag
  let index = floor(time / 0.5e-12 + 0.5)
  let sample_main = main_diff[index]
  let sample_pre = pre_diff[index]
  let sample_post = post_diff[index]
  let bit_main = main_bits[j]
  let bit_pre = pre_bits[j]
  let bit_post = post_bits[j]
  if (sample_main > 0) ne bit_main
    let bit_errors = bit_errors + 1
  end
  if (sample_pre > 0) ne bit_pre
    let bit_errors = bit_errors + 1
  end
  if (sample_post > 0) ne bit_post
    let bit_errors = bit_errors + 1
  end
  let time_ps = time * 1e12
  echo "$&n $&time_ps  $&bit_main $&sample_main  $&bit_pre $&sample_pre  $&bit_post $&sample_post"
  let n = n + 1
end
print bit_errors
.endc
.end

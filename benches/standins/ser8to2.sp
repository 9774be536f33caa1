* ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss
.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b
+ pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss
cin0 d0 vss 1f
cin1 d1 vss 1f
cin2 d2 vss 1f
cin3 d3 vss 1f
cin4 d4 vss 1f
cin5 d5 vss 1f
cin6 d6 vss 1f
cin7 d7 vss 1f
aadc [d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4 ck8] [x0 x1 x2 x3 x4 x5 x6 x7 dck2 dck4 dck8] adc

* word register on ck2
aw0 x0 dck2 null null w0 null flop
aw1 x1 dck2 null null w1 null flop
aw2 x2 dck2 null null w2 null flop
aw3 x3 dck2 null null w3 null flop
aw4 x4 dck2 null null w4 null flop
aw5 x5 dck2 null null w5 null flop
aw6 x6 dck2 null null w6 null flop
aw7 x7 dck2 null null w7 null flop

* 8:2 select by the divider phases
anot2 dck2 nck2 inv
anot4 dck4 nck4 inv
as0 [dck2 dck4] s0 and
as1 [dck2 nck4] s1 and
as2 [nck2 dck4] s2 and
as3 [nck2 nck4] s3 and
ae0 [s0 w0] e0 and
ae1 [s1 w2] e1 and
ae2 [s2 w4] e2 and
ae3 [s3 w6] e3 and
ao0 [s0 w1] o0 and
ao1 [s1 w3] o1 and
ao2 [s2 w5] o2 and
ao3 [s3 w7] o3 and
aeven [e0 e1 e2 e3] even or
aodd [o0 o1 o2 o3] odd or

* half-period chain on ck8
* E and O are taken on the rising edge of ck8, a whole period after they were decoded, so that
* the dividers' delay does not matter
anot8 dck8 nck8 inv
are even dck8 null null pre_l_d null flop
amain_h pre_l_d nck8 null null main_h_d null latch
apost_l main_h_d dck8 null null post_l_d null latch
aro odd dck8 null null odd_r null flop
apre_h odd_r nck8 null null pre_h_d null latch
amain_l pre_h_d dck8 null null main_l_d null latch
apost_h main_l_d nck8 null null post_h_d null latch

aout [pre_h_d pre_l_d main_h_d main_l_d post_h_d post_l_d] [pre_h pre_l main_h main_l post_h post_l] dac
ainv_pre_h pre_h_d pre_hb_d inv
ainv_pre_l pre_l_d pre_lb_d inv
ainv_main_h main_h_d main_hb_d inv
ainv_main_l main_l_d main_lb_d inv
ainv_post_h post_h_d post_hb_d inv
ainv_post_l post_l_d post_lb_d inv
aoutb [pre_hb_d pre_lb_d main_hb_d main_lb_d post_hb_d post_lb_d] [pre_hb pre_lb main_hb main_lb post_hb post_lb] dac

.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model latch d_dlatch(data_delay=10p enable_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.ends ser8to2

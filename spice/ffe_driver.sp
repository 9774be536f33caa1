* ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss

* post slice, units of 50 uA to the main or the tap pair, every device and resistor drawn m={units}
.subckt ffe_post_unit mainp mainn tapp tapn main_gate tap_gate txp txn vss params: units=1
* 12 fins of rvt: 4 uA per fin keeps the pair saturated over its tail at the 0.33 V low level of ss
Nmain_p txn mainp main_source vss nmos_rvt nfin=12 m={units}
* 12 fins: matches Nmain_p
Nmain_n txp mainn main_source vss nmos_rvt nfin=12 m={units}
* 12 fins: matches Nmain_p, crossed so that the tap subtracts
Ntap_p txp tapp tap_source vss nmos_rvt nfin=12 m={units}
* 12 fins: matches Nmain_p
Ntap_n txn tapn tap_source vss nmos_rvt nfin=12 m={units}
* 8 fins over 1 kohm: 50 mV of degeneration halves the threshold mismatch and raises the tail resistance
* m on a resistor divides its value in ngspice, so each degeneration is units of 1 kohm in parallel
Nmain_tail main_source main_gate main_degen vss nmos_lvt nfin=8 m={units}
Rmain_degen main_degen vss {1k*rfac} m={units}
* 8 fins over 1 kohm: matches Nmain_tail
Ntap_tail tap_source tap_gate tap_degen vss nmos_lvt nfin=8 m={units}
Rtap_degen tap_degen vss {1k*rfac} m={units}
* one wire load a net, since the units' inner nets are one net here
Cw_main_source main_source vss {cwire*cfac}
Cw_tap_source tap_source vss {cwire*cfac}
Cw_main_degen main_degen vss {cwire*cfac}
Cw_tap_degen tap_degen vss {cwire*cfac}
.ends ffe_post_unit

* pre slice, units of 75 uA to the main or the tap pair, drawn as the post slice
.subckt ffe_pre_unit mainp mainn tapp tapn main_gate tap_gate txp txn vss params: units=1
* 18 fins: 1.5 post units at the same 4 uA per fin
Nmain_p txn mainp main_source vss nmos_rvt nfin=18 m={units}
* 18 fins: matches Nmain_p
Nmain_n txp mainn main_source vss nmos_rvt nfin=18 m={units}
* 18 fins: matches Nmain_p, crossed so that the tap subtracts
Ntap_p txp tapp tap_source vss nmos_rvt nfin=18 m={units}
* 18 fins: matches Nmain_p
Ntap_n txn tapn tap_source vss nmos_rvt nfin=18 m={units}
* 12 fins over 667 ohm: 1.5 post tails, same 50 mV of degeneration
Nmain_tail main_source main_gate main_degen vss nmos_lvt nfin=12 m={units}
Rmain_degen main_degen vss {667*rfac} m={units}
* 12 fins over 667 ohm: matches Nmain_tail
Ntap_tail tap_source tap_gate tap_degen vss nmos_lvt nfin=12 m={units}
Rtap_degen tap_degen vss {667*rfac} m={units}
* one wire load a net, since the units' inner nets are one net here
Cw_main_source main_source vss {cwire*cfac}
Cw_tap_source tap_source vss {cwire*cfac}
Cw_main_degen main_degen vss {cwire*cfac}
Cw_tap_degen tap_degen vss {cwire*cfac}
.ends ffe_pre_unit

* code bit, vbn to the main tail gates when low and to the tap tail gates when high
.subckt ffe_steer code vbn main_gate tap_gate vdd vss
* minimum size inverter
Ninv_p codeb code vdd vdd pmos_lvt nfin=1
Ninv_n codeb code vss vss nmos_lvt nfin=1
* minimum size pass gates and pull-downs: they carry no dc current
Nmain_pass_n vbn codeb main_gate vss nmos_lvt nfin=1
Nmain_pass_p vbn code main_gate vdd pmos_lvt nfin=1
Nmain_off main_gate code vss vss nmos_lvt nfin=1
Ntap_pass_n vbn code tap_gate vss nmos_lvt nfin=1
Ntap_pass_p vbn codeb tap_gate vdd pmos_lvt nfin=1
Ntap_off tap_gate codeb vss vss nmos_lvt nfin=1
Cw_codeb codeb vss {cwire*cfac}
.ends ffe_steer

.subckt ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss

* loads
Rp vdd txp {52*rfac}
Rn vdd txn {52*rfac}
Cw_txp txp vss {cwire*cfac}
Cw_txn txn vss {cwire*cfac}

* fixed main part, 3.725 mA: 149 half post units of 25 uA, drawn m=149 so that each line's offset
* averages over its units as the weights' do
* 6 fins: half a post pair
Nmain_p txn mainp main_source vss nmos_rvt nfin=6 m=149
* 6 fins: matches Nmain_p
Nmain_n txp mainn main_source vss nmos_rvt nfin=6 m=149
* 4 fins over 2 kohm: half a post tail, same 50 mV of degeneration
Nmain_tail main_source vbn main_degen vss nmos_lvt nfin=4 m=149
Rmain_degen main_degen vss {2k*rfac} m=149
Cw_main_source main_source vss {cwire*cfac}
Cw_main_degen main_degen vss {cwire*cfac}

* code steering
Xsteer_post0 post0 vbn post0_main post0_tap vdd vss ffe_steer
Xsteer_post1 post1 vbn post1_main post1_tap vdd vss ffe_steer
Xsteer_post2 post2 vbn post2_main post2_tap vdd vss ffe_steer
Xsteer_post3 post3 vbn post3_main post3_tap vdd vss ffe_steer
Xsteer_post4 post4 vbn post4_main post4_tap vdd vss ffe_steer
Xsteer_post5 post5 vbn post5_main post5_tap vdd vss ffe_steer
Xsteer_pre0 pre0 vbn pre0_main pre0_tap vdd vss ffe_steer
Xsteer_pre1 pre1 vbn pre1_main pre1_tap vdd vss ffe_steer
Xsteer_pre2 pre2 vbn pre2_main pre2_tap vdd vss ffe_steer
Xsteer_pre3 pre3 vbn pre3_main pre3_tap vdd vss ffe_steer

* post weights, one slice a bit
Xpost0 mainp mainn postp postn post0_main post0_tap txp txn vss ffe_post_unit units=1
Xpost1 mainp mainn postp postn post1_main post1_tap txp txn vss ffe_post_unit units=2
Xpost2 mainp mainn postp postn post2_main post2_tap txp txn vss ffe_post_unit units=4
Xpost3 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit units=8
Xpost4 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit units=16
Xpost5 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit units=32

* pre weights, one slice a bit
Xpre0 mainp mainn prep pren pre0_main pre0_tap txp txn vss ffe_pre_unit units=1
Xpre1 mainp mainn prep pren pre1_main pre1_tap txp txn vss ffe_pre_unit units=2
Xpre2 mainp mainn prep pren pre2_main pre2_tap txp txn vss ffe_pre_unit units=4
Xpre3 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit units=8

* wire loads
Cw_post0_main post0_main vss {cwire*cfac}
Cw_post0_tap post0_tap vss {cwire*cfac}
Cw_post1_main post1_main vss {cwire*cfac}
Cw_post1_tap post1_tap vss {cwire*cfac}
Cw_post2_main post2_main vss {cwire*cfac}
Cw_post2_tap post2_tap vss {cwire*cfac}
Cw_post3_main post3_main vss {cwire*cfac}
Cw_post3_tap post3_tap vss {cwire*cfac}
Cw_post4_main post4_main vss {cwire*cfac}
Cw_post4_tap post4_tap vss {cwire*cfac}
Cw_post5_main post5_main vss {cwire*cfac}
Cw_post5_tap post5_tap vss {cwire*cfac}
Cw_pre0_main pre0_main vss {cwire*cfac}
Cw_pre0_tap pre0_tap vss {cwire*cfac}
Cw_pre1_main pre1_main vss {cwire*cfac}
Cw_pre1_tap pre1_tap vss {cwire*cfac}
Cw_pre2_main pre2_main vss {cwire*cfac}
Cw_pre2_tap pre2_tap vss {cwire*cfac}
Cw_pre3_main pre3_main vss {cwire*cfac}
Cw_pre3_tap pre3_tap vss {cwire*cfac}
.ends ffe_driver

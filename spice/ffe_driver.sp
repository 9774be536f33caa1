* ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss

* post unit, 50 uA to the main or the tap pair
.subckt ffe_post_unit mainp mainn tapp tapn main_gate tap_gate txp txn vss
* 12 fins of rvt: 4 uA per fin keeps the pair saturated over its tail at the 0.33 V low level of ss
Nmain_p txn mainp main_source vss nmos_rvt nfin=12
* 12 fins: matches Nmain_p
Nmain_n txp mainn main_source vss nmos_rvt nfin=12
* 12 fins: matches Nmain_p, crossed so that the tap subtracts
Ntap_p txp tapp tap_source vss nmos_rvt nfin=12
* 12 fins: matches Nmain_p
Ntap_n txn tapn tap_source vss nmos_rvt nfin=12
* 8 fins over 1 kohm: 50 mV of degeneration halves the threshold mismatch and raises the tail resistance
Nmain_tail main_source main_gate main_degen vss nmos_lvt nfin=8
Rmain_degen main_degen vss {1k*rfac}
* 8 fins over 1 kohm: matches Nmain_tail
Ntap_tail tap_source tap_gate tap_degen vss nmos_lvt nfin=8
Rtap_degen tap_degen vss {1k*rfac}
Cw_main_source main_source vss {cwire*cfac}
Cw_tap_source tap_source vss {cwire*cfac}
Cw_main_degen main_degen vss {cwire*cfac}
Cw_tap_degen tap_degen vss {cwire*cfac}
.ends ffe_post_unit

* pre unit, 75 uA to the main or the tap pair
.subckt ffe_pre_unit mainp mainn tapp tapn main_gate tap_gate txp txn vss
* 18 fins: 1.5 post units at the same 4 uA per fin
Nmain_p txn mainp main_source vss nmos_rvt nfin=18
* 18 fins: matches Nmain_p
Nmain_n txp mainn main_source vss nmos_rvt nfin=18
* 18 fins: matches Nmain_p, crossed so that the tap subtracts
Ntap_p txp tapp tap_source vss nmos_rvt nfin=18
* 18 fins: matches Nmain_p
Ntap_n txn tapn tap_source vss nmos_rvt nfin=18
* 12 fins over 667 ohm: 1.5 post tails, same 50 mV of degeneration
Nmain_tail main_source main_gate main_degen vss nmos_lvt nfin=12
Rmain_degen main_degen vss {667*rfac}
* 12 fins over 667 ohm: matches Nmain_tail
Ntap_tail tap_source tap_gate tap_degen vss nmos_lvt nfin=12
Rtap_degen tap_degen vss {667*rfac}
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

* fixed main part, 3.725 mA: 74.5 post units drawn as one pair over one tail
* 894 fins: 74.5 post pairs
Nmain_p txn mainp main_source vss nmos_rvt nfin=894
* 894 fins: matches Nmain_p
Nmain_n txp mainn main_source vss nmos_rvt nfin=894
* 596 fins over 13.42 ohm: 74.5 post tails
Nmain_tail main_source vbn main_degen vss nmos_lvt nfin=596
Rmain_degen main_degen vss {13.42*rfac}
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

* post0, 1 unit of 50 uA
Xpost0_0 mainp mainn postp postn post0_main post0_tap txp txn vss ffe_post_unit

* post1, 2 units of 50 uA
Xpost1_0 mainp mainn postp postn post1_main post1_tap txp txn vss ffe_post_unit
Xpost1_1 mainp mainn postp postn post1_main post1_tap txp txn vss ffe_post_unit

* post2, 4 units of 50 uA
Xpost2_0 mainp mainn postp postn post2_main post2_tap txp txn vss ffe_post_unit
Xpost2_1 mainp mainn postp postn post2_main post2_tap txp txn vss ffe_post_unit
Xpost2_2 mainp mainn postp postn post2_main post2_tap txp txn vss ffe_post_unit
Xpost2_3 mainp mainn postp postn post2_main post2_tap txp txn vss ffe_post_unit

* post3, 8 units of 50 uA
Xpost3_0 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit
Xpost3_1 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit
Xpost3_2 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit
Xpost3_3 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit
Xpost3_4 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit
Xpost3_5 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit
Xpost3_6 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit
Xpost3_7 mainp mainn postp postn post3_main post3_tap txp txn vss ffe_post_unit

* post4, 16 units of 50 uA
Xpost4_0 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_1 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_2 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_3 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_4 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_5 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_6 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_7 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_8 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_9 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_10 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_11 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_12 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_13 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_14 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit
Xpost4_15 mainp mainn postp postn post4_main post4_tap txp txn vss ffe_post_unit

* post5, 32 units of 50 uA
Xpost5_0 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_1 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_2 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_3 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_4 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_5 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_6 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_7 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_8 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_9 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_10 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_11 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_12 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_13 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_14 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_15 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_16 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_17 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_18 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_19 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_20 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_21 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_22 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_23 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_24 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_25 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_26 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_27 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_28 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_29 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_30 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit
Xpost5_31 mainp mainn postp postn post5_main post5_tap txp txn vss ffe_post_unit

* pre0, 1 unit of 75 uA
Xpre0_0 mainp mainn prep pren pre0_main pre0_tap txp txn vss ffe_pre_unit

* pre1, 2 units of 75 uA
Xpre1_0 mainp mainn prep pren pre1_main pre1_tap txp txn vss ffe_pre_unit
Xpre1_1 mainp mainn prep pren pre1_main pre1_tap txp txn vss ffe_pre_unit

* pre2, 4 units of 75 uA
Xpre2_0 mainp mainn prep pren pre2_main pre2_tap txp txn vss ffe_pre_unit
Xpre2_1 mainp mainn prep pren pre2_main pre2_tap txp txn vss ffe_pre_unit
Xpre2_2 mainp mainn prep pren pre2_main pre2_tap txp txn vss ffe_pre_unit
Xpre2_3 mainp mainn prep pren pre2_main pre2_tap txp txn vss ffe_pre_unit

* pre3, 8 units of 75 uA
Xpre3_0 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit
Xpre3_1 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit
Xpre3_2 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit
Xpre3_3 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit
Xpre3_4 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit
Xpre3_5 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit
Xpre3_6 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit
Xpre3_7 mainp mainn prep pren pre3_main pre3_tap txp txn vss ffe_pre_unit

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

* ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss
.subckt ffe_driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 vbn txp txn vdd vss

* a high code bit moves its weight from the main pair to the tap pair
* tap pairs are crossed, so the taps subtract from the main

* loads
Rp vdd txp {52*rfac}
Rn vdd txn {52*rfac}
Cw_txp txp vss {cwire*cfac}
Cw_txn txn vss {cwire*cfac}

* fixed main part, 3.725 mA
* 298 fins: same 12.5 uA per fin as every other pair
Nmain_p txn mainp main_source vss nmos_slvt nfin=298
Nmain_n txp mainn main_source vss nmos_slvt nfin=298
* 149 fins: 74.5 post units
Nmain_tail main_source vbn vss vss nmos_lvt nfin=149
Cw_main_source main_source vss {cwire*cfac}

* post0, 50 uA
* code inverter, minimum size
Npost0_inv_p post0b post0 vdd vdd pmos_lvt nfin=1
Npost0_inv_n post0b post0 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npost0_main_pass_n vbn post0b main_gate_post0 vss nmos_lvt nfin=1
Npost0_main_pass_p vbn post0 main_gate_post0 vdd pmos_lvt nfin=1
Npost0_main_off main_gate_post0 post0 vss vss nmos_lvt nfin=1
Npost0_tap_pass_n vbn post0 tap_gate_post0 vss nmos_lvt nfin=1
Npost0_tap_pass_p vbn post0b tap_gate_post0 vdd pmos_lvt nfin=1
Npost0_tap_off tap_gate_post0 post0b vss vss nmos_lvt nfin=1

* pairs, 4 fins: 12.5 uA per fin
Npost0_main_p txn mainp main_source_post0 vss nmos_slvt nfin=4
Npost0_main_n txp mainn main_source_post0 vss nmos_slvt nfin=4
Npost0_tap_p txp postp tap_source_post0 vss nmos_slvt nfin=4
Npost0_tap_n txn postn tap_source_post0 vss nmos_slvt nfin=4

* tails, 1 unit of 50 uA a side
Npost0_main_tail0 main_source_post0 main_gate_post0 vss vss nmos_lvt nfin=2
Npost0_tap_tail0 tap_source_post0 tap_gate_post0 vss vss nmos_lvt nfin=2

* wire loads
Cw_post0b post0b vss {cwire*cfac}
Cw_main_gate_post0 main_gate_post0 vss {cwire*cfac}
Cw_tap_gate_post0 tap_gate_post0 vss {cwire*cfac}
Cw_main_source_post0 main_source_post0 vss {cwire*cfac}
Cw_tap_source_post0 tap_source_post0 vss {cwire*cfac}

* post1, 100 uA
* code inverter, minimum size
Npost1_inv_p post1b post1 vdd vdd pmos_lvt nfin=1
Npost1_inv_n post1b post1 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npost1_main_pass_n vbn post1b main_gate_post1 vss nmos_lvt nfin=1
Npost1_main_pass_p vbn post1 main_gate_post1 vdd pmos_lvt nfin=1
Npost1_main_off main_gate_post1 post1 vss vss nmos_lvt nfin=1
Npost1_tap_pass_n vbn post1 tap_gate_post1 vss nmos_lvt nfin=1
Npost1_tap_pass_p vbn post1b tap_gate_post1 vdd pmos_lvt nfin=1
Npost1_tap_off tap_gate_post1 post1b vss vss nmos_lvt nfin=1

* pairs, 8 fins: 12.5 uA per fin
Npost1_main_p txn mainp main_source_post1 vss nmos_slvt nfin=8
Npost1_main_n txp mainn main_source_post1 vss nmos_slvt nfin=8
Npost1_tap_p txp postp tap_source_post1 vss nmos_slvt nfin=8
Npost1_tap_n txn postn tap_source_post1 vss nmos_slvt nfin=8

* tails, 2 units of 50 uA a side
Npost1_main_tail0 main_source_post1 main_gate_post1 vss vss nmos_lvt nfin=2
Npost1_main_tail1 main_source_post1 main_gate_post1 vss vss nmos_lvt nfin=2
Npost1_tap_tail0 tap_source_post1 tap_gate_post1 vss vss nmos_lvt nfin=2
Npost1_tap_tail1 tap_source_post1 tap_gate_post1 vss vss nmos_lvt nfin=2

* wire loads
Cw_post1b post1b vss {cwire*cfac}
Cw_main_gate_post1 main_gate_post1 vss {cwire*cfac}
Cw_tap_gate_post1 tap_gate_post1 vss {cwire*cfac}
Cw_main_source_post1 main_source_post1 vss {cwire*cfac}
Cw_tap_source_post1 tap_source_post1 vss {cwire*cfac}

* post2, 200 uA
* code inverter, minimum size
Npost2_inv_p post2b post2 vdd vdd pmos_lvt nfin=1
Npost2_inv_n post2b post2 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npost2_main_pass_n vbn post2b main_gate_post2 vss nmos_lvt nfin=1
Npost2_main_pass_p vbn post2 main_gate_post2 vdd pmos_lvt nfin=1
Npost2_main_off main_gate_post2 post2 vss vss nmos_lvt nfin=1
Npost2_tap_pass_n vbn post2 tap_gate_post2 vss nmos_lvt nfin=1
Npost2_tap_pass_p vbn post2b tap_gate_post2 vdd pmos_lvt nfin=1
Npost2_tap_off tap_gate_post2 post2b vss vss nmos_lvt nfin=1

* pairs, 16 fins: 12.5 uA per fin
Npost2_main_p txn mainp main_source_post2 vss nmos_slvt nfin=16
Npost2_main_n txp mainn main_source_post2 vss nmos_slvt nfin=16
Npost2_tap_p txp postp tap_source_post2 vss nmos_slvt nfin=16
Npost2_tap_n txn postn tap_source_post2 vss nmos_slvt nfin=16

* tails, 4 units of 50 uA a side
Npost2_main_tail0 main_source_post2 main_gate_post2 vss vss nmos_lvt nfin=2
Npost2_main_tail1 main_source_post2 main_gate_post2 vss vss nmos_lvt nfin=2
Npost2_main_tail2 main_source_post2 main_gate_post2 vss vss nmos_lvt nfin=2
Npost2_main_tail3 main_source_post2 main_gate_post2 vss vss nmos_lvt nfin=2
Npost2_tap_tail0 tap_source_post2 tap_gate_post2 vss vss nmos_lvt nfin=2
Npost2_tap_tail1 tap_source_post2 tap_gate_post2 vss vss nmos_lvt nfin=2
Npost2_tap_tail2 tap_source_post2 tap_gate_post2 vss vss nmos_lvt nfin=2
Npost2_tap_tail3 tap_source_post2 tap_gate_post2 vss vss nmos_lvt nfin=2

* wire loads
Cw_post2b post2b vss {cwire*cfac}
Cw_main_gate_post2 main_gate_post2 vss {cwire*cfac}
Cw_tap_gate_post2 tap_gate_post2 vss {cwire*cfac}
Cw_main_source_post2 main_source_post2 vss {cwire*cfac}
Cw_tap_source_post2 tap_source_post2 vss {cwire*cfac}

* post3, 400 uA
* code inverter, minimum size
Npost3_inv_p post3b post3 vdd vdd pmos_lvt nfin=1
Npost3_inv_n post3b post3 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npost3_main_pass_n vbn post3b main_gate_post3 vss nmos_lvt nfin=1
Npost3_main_pass_p vbn post3 main_gate_post3 vdd pmos_lvt nfin=1
Npost3_main_off main_gate_post3 post3 vss vss nmos_lvt nfin=1
Npost3_tap_pass_n vbn post3 tap_gate_post3 vss nmos_lvt nfin=1
Npost3_tap_pass_p vbn post3b tap_gate_post3 vdd pmos_lvt nfin=1
Npost3_tap_off tap_gate_post3 post3b vss vss nmos_lvt nfin=1

* pairs, 32 fins: 12.5 uA per fin
Npost3_main_p txn mainp main_source_post3 vss nmos_slvt nfin=32
Npost3_main_n txp mainn main_source_post3 vss nmos_slvt nfin=32
Npost3_tap_p txp postp tap_source_post3 vss nmos_slvt nfin=32
Npost3_tap_n txn postn tap_source_post3 vss nmos_slvt nfin=32

* tails, 8 units of 50 uA a side
Npost3_main_tail0 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_main_tail1 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_main_tail2 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_main_tail3 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_main_tail4 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_main_tail5 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_main_tail6 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_main_tail7 main_source_post3 main_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail0 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail1 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail2 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail3 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail4 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail5 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail6 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2
Npost3_tap_tail7 tap_source_post3 tap_gate_post3 vss vss nmos_lvt nfin=2

* wire loads
Cw_post3b post3b vss {cwire*cfac}
Cw_main_gate_post3 main_gate_post3 vss {cwire*cfac}
Cw_tap_gate_post3 tap_gate_post3 vss {cwire*cfac}
Cw_main_source_post3 main_source_post3 vss {cwire*cfac}
Cw_tap_source_post3 tap_source_post3 vss {cwire*cfac}

* post4, 800 uA
* code inverter, minimum size
Npost4_inv_p post4b post4 vdd vdd pmos_lvt nfin=1
Npost4_inv_n post4b post4 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npost4_main_pass_n vbn post4b main_gate_post4 vss nmos_lvt nfin=1
Npost4_main_pass_p vbn post4 main_gate_post4 vdd pmos_lvt nfin=1
Npost4_main_off main_gate_post4 post4 vss vss nmos_lvt nfin=1
Npost4_tap_pass_n vbn post4 tap_gate_post4 vss nmos_lvt nfin=1
Npost4_tap_pass_p vbn post4b tap_gate_post4 vdd pmos_lvt nfin=1
Npost4_tap_off tap_gate_post4 post4b vss vss nmos_lvt nfin=1

* pairs, 64 fins: 12.5 uA per fin
Npost4_main_p txn mainp main_source_post4 vss nmos_slvt nfin=64
Npost4_main_n txp mainn main_source_post4 vss nmos_slvt nfin=64
Npost4_tap_p txp postp tap_source_post4 vss nmos_slvt nfin=64
Npost4_tap_n txn postn tap_source_post4 vss nmos_slvt nfin=64

* tails, 16 units of 50 uA a side
Npost4_main_tail0 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail1 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail2 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail3 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail4 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail5 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail6 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail7 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail8 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail9 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail10 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail11 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail12 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail13 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail14 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_main_tail15 main_source_post4 main_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail0 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail1 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail2 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail3 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail4 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail5 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail6 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail7 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail8 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail9 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail10 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail11 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail12 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail13 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail14 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2
Npost4_tap_tail15 tap_source_post4 tap_gate_post4 vss vss nmos_lvt nfin=2

* wire loads
Cw_post4b post4b vss {cwire*cfac}
Cw_main_gate_post4 main_gate_post4 vss {cwire*cfac}
Cw_tap_gate_post4 tap_gate_post4 vss {cwire*cfac}
Cw_main_source_post4 main_source_post4 vss {cwire*cfac}
Cw_tap_source_post4 tap_source_post4 vss {cwire*cfac}

* post5, 1600 uA
* code inverter, minimum size
Npost5_inv_p post5b post5 vdd vdd pmos_lvt nfin=1
Npost5_inv_n post5b post5 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npost5_main_pass_n vbn post5b main_gate_post5 vss nmos_lvt nfin=1
Npost5_main_pass_p vbn post5 main_gate_post5 vdd pmos_lvt nfin=1
Npost5_main_off main_gate_post5 post5 vss vss nmos_lvt nfin=1
Npost5_tap_pass_n vbn post5 tap_gate_post5 vss nmos_lvt nfin=1
Npost5_tap_pass_p vbn post5b tap_gate_post5 vdd pmos_lvt nfin=1
Npost5_tap_off tap_gate_post5 post5b vss vss nmos_lvt nfin=1

* pairs, 128 fins: 12.5 uA per fin
Npost5_main_p txn mainp main_source_post5 vss nmos_slvt nfin=128
Npost5_main_n txp mainn main_source_post5 vss nmos_slvt nfin=128
Npost5_tap_p txp postp tap_source_post5 vss nmos_slvt nfin=128
Npost5_tap_n txn postn tap_source_post5 vss nmos_slvt nfin=128

* tails, 32 units of 50 uA a side
Npost5_main_tail0 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail1 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail2 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail3 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail4 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail5 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail6 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail7 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail8 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail9 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail10 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail11 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail12 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail13 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail14 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail15 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail16 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail17 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail18 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail19 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail20 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail21 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail22 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail23 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail24 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail25 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail26 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail27 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail28 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail29 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail30 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_main_tail31 main_source_post5 main_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail0 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail1 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail2 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail3 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail4 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail5 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail6 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail7 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail8 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail9 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail10 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail11 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail12 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail13 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail14 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail15 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail16 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail17 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail18 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail19 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail20 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail21 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail22 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail23 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail24 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail25 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail26 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail27 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail28 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail29 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail30 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2
Npost5_tap_tail31 tap_source_post5 tap_gate_post5 vss vss nmos_lvt nfin=2

* wire loads
Cw_post5b post5b vss {cwire*cfac}
Cw_main_gate_post5 main_gate_post5 vss {cwire*cfac}
Cw_tap_gate_post5 tap_gate_post5 vss {cwire*cfac}
Cw_main_source_post5 main_source_post5 vss {cwire*cfac}
Cw_tap_source_post5 tap_source_post5 vss {cwire*cfac}

* pre0, 75 uA
* code inverter, minimum size
Npre0_inv_p pre0b pre0 vdd vdd pmos_lvt nfin=1
Npre0_inv_n pre0b pre0 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npre0_main_pass_n vbn pre0b main_gate_pre0 vss nmos_lvt nfin=1
Npre0_main_pass_p vbn pre0 main_gate_pre0 vdd pmos_lvt nfin=1
Npre0_main_off main_gate_pre0 pre0 vss vss nmos_lvt nfin=1
Npre0_tap_pass_n vbn pre0 tap_gate_pre0 vss nmos_lvt nfin=1
Npre0_tap_pass_p vbn pre0b tap_gate_pre0 vdd pmos_lvt nfin=1
Npre0_tap_off tap_gate_pre0 pre0b vss vss nmos_lvt nfin=1

* pairs, 6 fins: 12.5 uA per fin
Npre0_main_p txn mainp main_source_pre0 vss nmos_slvt nfin=6
Npre0_main_n txp mainn main_source_pre0 vss nmos_slvt nfin=6
Npre0_tap_p txp prep tap_source_pre0 vss nmos_slvt nfin=6
Npre0_tap_n txn pren tap_source_pre0 vss nmos_slvt nfin=6

* tails, 1 unit of 75 uA a side
Npre0_main_tail0 main_source_pre0 main_gate_pre0 vss vss nmos_lvt nfin=3
Npre0_tap_tail0 tap_source_pre0 tap_gate_pre0 vss vss nmos_lvt nfin=3

* wire loads
Cw_pre0b pre0b vss {cwire*cfac}
Cw_main_gate_pre0 main_gate_pre0 vss {cwire*cfac}
Cw_tap_gate_pre0 tap_gate_pre0 vss {cwire*cfac}
Cw_main_source_pre0 main_source_pre0 vss {cwire*cfac}
Cw_tap_source_pre0 tap_source_pre0 vss {cwire*cfac}

* pre1, 150 uA
* code inverter, minimum size
Npre1_inv_p pre1b pre1 vdd vdd pmos_lvt nfin=1
Npre1_inv_n pre1b pre1 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npre1_main_pass_n vbn pre1b main_gate_pre1 vss nmos_lvt nfin=1
Npre1_main_pass_p vbn pre1 main_gate_pre1 vdd pmos_lvt nfin=1
Npre1_main_off main_gate_pre1 pre1 vss vss nmos_lvt nfin=1
Npre1_tap_pass_n vbn pre1 tap_gate_pre1 vss nmos_lvt nfin=1
Npre1_tap_pass_p vbn pre1b tap_gate_pre1 vdd pmos_lvt nfin=1
Npre1_tap_off tap_gate_pre1 pre1b vss vss nmos_lvt nfin=1

* pairs, 12 fins: 12.5 uA per fin
Npre1_main_p txn mainp main_source_pre1 vss nmos_slvt nfin=12
Npre1_main_n txp mainn main_source_pre1 vss nmos_slvt nfin=12
Npre1_tap_p txp prep tap_source_pre1 vss nmos_slvt nfin=12
Npre1_tap_n txn pren tap_source_pre1 vss nmos_slvt nfin=12

* tails, 2 units of 75 uA a side
Npre1_main_tail0 main_source_pre1 main_gate_pre1 vss vss nmos_lvt nfin=3
Npre1_main_tail1 main_source_pre1 main_gate_pre1 vss vss nmos_lvt nfin=3
Npre1_tap_tail0 tap_source_pre1 tap_gate_pre1 vss vss nmos_lvt nfin=3
Npre1_tap_tail1 tap_source_pre1 tap_gate_pre1 vss vss nmos_lvt nfin=3

* wire loads
Cw_pre1b pre1b vss {cwire*cfac}
Cw_main_gate_pre1 main_gate_pre1 vss {cwire*cfac}
Cw_tap_gate_pre1 tap_gate_pre1 vss {cwire*cfac}
Cw_main_source_pre1 main_source_pre1 vss {cwire*cfac}
Cw_tap_source_pre1 tap_source_pre1 vss {cwire*cfac}

* pre2, 300 uA
* code inverter, minimum size
Npre2_inv_p pre2b pre2 vdd vdd pmos_lvt nfin=1
Npre2_inv_n pre2b pre2 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npre2_main_pass_n vbn pre2b main_gate_pre2 vss nmos_lvt nfin=1
Npre2_main_pass_p vbn pre2 main_gate_pre2 vdd pmos_lvt nfin=1
Npre2_main_off main_gate_pre2 pre2 vss vss nmos_lvt nfin=1
Npre2_tap_pass_n vbn pre2 tap_gate_pre2 vss nmos_lvt nfin=1
Npre2_tap_pass_p vbn pre2b tap_gate_pre2 vdd pmos_lvt nfin=1
Npre2_tap_off tap_gate_pre2 pre2b vss vss nmos_lvt nfin=1

* pairs, 24 fins: 12.5 uA per fin
Npre2_main_p txn mainp main_source_pre2 vss nmos_slvt nfin=24
Npre2_main_n txp mainn main_source_pre2 vss nmos_slvt nfin=24
Npre2_tap_p txp prep tap_source_pre2 vss nmos_slvt nfin=24
Npre2_tap_n txn pren tap_source_pre2 vss nmos_slvt nfin=24

* tails, 4 units of 75 uA a side
Npre2_main_tail0 main_source_pre2 main_gate_pre2 vss vss nmos_lvt nfin=3
Npre2_main_tail1 main_source_pre2 main_gate_pre2 vss vss nmos_lvt nfin=3
Npre2_main_tail2 main_source_pre2 main_gate_pre2 vss vss nmos_lvt nfin=3
Npre2_main_tail3 main_source_pre2 main_gate_pre2 vss vss nmos_lvt nfin=3
Npre2_tap_tail0 tap_source_pre2 tap_gate_pre2 vss vss nmos_lvt nfin=3
Npre2_tap_tail1 tap_source_pre2 tap_gate_pre2 vss vss nmos_lvt nfin=3
Npre2_tap_tail2 tap_source_pre2 tap_gate_pre2 vss vss nmos_lvt nfin=3
Npre2_tap_tail3 tap_source_pre2 tap_gate_pre2 vss vss nmos_lvt nfin=3

* wire loads
Cw_pre2b pre2b vss {cwire*cfac}
Cw_main_gate_pre2 main_gate_pre2 vss {cwire*cfac}
Cw_tap_gate_pre2 tap_gate_pre2 vss {cwire*cfac}
Cw_main_source_pre2 main_source_pre2 vss {cwire*cfac}
Cw_tap_source_pre2 tap_source_pre2 vss {cwire*cfac}

* pre3, 600 uA
* code inverter, minimum size
Npre3_inv_p pre3b pre3 vdd vdd pmos_lvt nfin=1
Npre3_inv_n pre3b pre3 vss vss nmos_lvt nfin=1

* gate switches, minimum size: no dc current
Npre3_main_pass_n vbn pre3b main_gate_pre3 vss nmos_lvt nfin=1
Npre3_main_pass_p vbn pre3 main_gate_pre3 vdd pmos_lvt nfin=1
Npre3_main_off main_gate_pre3 pre3 vss vss nmos_lvt nfin=1
Npre3_tap_pass_n vbn pre3 tap_gate_pre3 vss nmos_lvt nfin=1
Npre3_tap_pass_p vbn pre3b tap_gate_pre3 vdd pmos_lvt nfin=1
Npre3_tap_off tap_gate_pre3 pre3b vss vss nmos_lvt nfin=1

* pairs, 48 fins: 12.5 uA per fin
Npre3_main_p txn mainp main_source_pre3 vss nmos_slvt nfin=48
Npre3_main_n txp mainn main_source_pre3 vss nmos_slvt nfin=48
Npre3_tap_p txp prep tap_source_pre3 vss nmos_slvt nfin=48
Npre3_tap_n txn pren tap_source_pre3 vss nmos_slvt nfin=48

* tails, 8 units of 75 uA a side
Npre3_main_tail0 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_main_tail1 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_main_tail2 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_main_tail3 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_main_tail4 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_main_tail5 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_main_tail6 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_main_tail7 main_source_pre3 main_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail0 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail1 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail2 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail3 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail4 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail5 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail6 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3
Npre3_tap_tail7 tap_source_pre3 tap_gate_pre3 vss vss nmos_lvt nfin=3

* wire loads
Cw_pre3b pre3b vss {cwire*cfac}
Cw_main_gate_pre3 main_gate_pre3 vss {cwire*cfac}
Cw_tap_gate_pre3 tap_gate_pre3 vss {cwire*cfac}
Cw_main_source_pre3 main_source_pre3 vss {cwire*cfac}
Cw_tap_source_pre3 tap_source_pre3 vss {cwire*cfac}

.ends ffe_driver

* dcc ckin t0 t1 t2 t3 t4 t5 ck8 ck8b vdd vss
.subckt dcc ckin t0 t1 t2 t3 t4 t5 ck8 ck8b vdd vss

* input buffer
* 2 fins: light load on the 50 ohm source
Np1 entry ckin vdd vdd pmos_lvt nfin=2
* 2 fins: light load on the 50 ohm source
Nn1 entry ckin vss vss nmos_lvt nfin=2
Cw_entry entry vss {cwire*cfac}

* rising-edge trim stage
* 4 fins: weak pull-up sets the delay per unit capacitor
Np2 rise_trim entry vdd vdd pmos_lvt nfin=4
* 8 fins: strong pull-down keeps the other edge fixed
Nn2 rise_trim entry vss vss nmos_lvt nfin=8
Cw_rise_trim rise_trim vss {cwire*cfac}

* sensing stage
* 4 fins: switches at half supply on the slow edge
Np3 sense rise_trim vdd vdd pmos_lvt nfin=4
* 3 fins: switches at half supply on the slow edge
Nn3 sense rise_trim vss vss nmos_lvt nfin=3
Cw_sense sense vss {cwire*cfac}

* falling-edge trim stage
* 8 fins: strong pull-up keeps the other edge fixed
Np4 fall_trim sense vdd vdd pmos_lvt nfin=8
* 5 fins: weak pull-down sets the delay per unit capacitor
Nn4 fall_trim sense vss vss nmos_lvt nfin=5
Cw_fall_trim fall_trim vss {cwire*cfac}

* restoring stage
* 7 fins: sharpens the slow trimmed edge
Np5 restore fall_trim vdd vdd pmos_lvt nfin=7
* 6 fins: sharpens the slow trimmed edge
Nn5 restore fall_trim vss vss nmos_lvt nfin=6
Cw_restore restore vss {cwire*cfac}

* complementary split
* 10 fins: drives the ck8b output inverter
Np6 drive_ck8b restore vdd vdd pmos_lvt nfin=10
* 8 fins: drives the ck8b output inverter
Nn6 drive_ck8b restore vss vss nmos_lvt nfin=8
* 8 fins: pass gate matches the delay of inverter 6
Np7 drive_ck8 vss restore vdd pmos_lvt nfin=8
* 8 fins: pass gate matches the delay of inverter 6
Nn7 drive_ck8 vdd restore vss nmos_lvt nfin=8
Cw_drive_ck8 drive_ck8 vss {cwire*cfac}
Cw_drive_ck8b drive_ck8b vss {cwire*cfac}

* alignment latch
* 2 fins: aligns the edges without fighting the drivers
Np8 drive_ck8 drive_ck8b vdd vdd pmos_lvt nfin=2
* 2 fins: aligns the edges without fighting the drivers
Nn8 drive_ck8 drive_ck8b vss vss nmos_lvt nfin=2
* 2 fins: aligns the edges without fighting the drivers
Np9 drive_ck8b drive_ck8 vdd vdd pmos_lvt nfin=2
* 2 fins: aligns the edges without fighting the drivers
Nn9 drive_ck8b drive_ck8 vss vss nmos_lvt nfin=2

* output drivers
* 28 fins: 31 fF of clock load, balanced with the nmos
Np10 ck8 drive_ck8 vdd vdd pmos_lvt nfin=28
* 24 fins: 31 fF of clock load, 18 ps edges at tt
Nn10 ck8 drive_ck8 vss vss nmos_lvt nfin=24
* 28 fins: matches ck8
Np11 ck8b drive_ck8b vdd vdd pmos_lvt nfin=28
* 24 fins: matches ck8
Nn11 ck8b drive_ck8b vss vss nmos_lvt nfin=24
Cw_ck8 ck8 vss {cwire*cfac}
Cw_ck8b ck8b vss {cwire*cfac}

* trim inverters
* 1 fin: static trim input
Np12 t0b t0 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn12 t0b t0 vss vss nmos_lvt nfin=1
Cw_t0b t0b vss {cwire*cfac}
* 1 fin: static trim input
Np13 t1b t1 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn13 t1b t1 vss vss nmos_lvt nfin=1
Cw_t1b t1b vss {cwire*cfac}
* 1 fin: static trim input
Np14 t2b t2 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn14 t2b t2 vss vss nmos_lvt nfin=1
Cw_t2b t2b vss {cwire*cfac}
* 1 fin: static trim input
Np15 t3b t3 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn15 t3b t3 vss vss nmos_lvt nfin=1
Cw_t3b t3b vss {cwire*cfac}
* 1 fin: static trim input
Np16 t4b t4 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn16 t4b t4 vss vss nmos_lvt nfin=1
Cw_t4b t4b vss {cwire*cfac}
* 1 fin: static trim input
Np17 t5b t5 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn17 t5b t5 vss vss nmos_lvt nfin=1
Cw_t5b t5b vss {cwire*cfac}

* codes above 32 switch capacitors onto the falling-edge node and lengthen the high time.
* codes below 32 switch them onto the rising-edge node, one step more than the code gives, and shorten it.
* bit 0 enables
* 1 fin: static gate
Np18a rise_nor0 t5 vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np18b rise_enable0 t0 rise_nor0 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn18a rise_enable0 t5 vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn18b rise_enable0 t0 vss vss nmos_lvt nfin=1
Cw_rise_nor0 rise_nor0 vss {cwire*cfac}
Cw_rise_enable0 rise_enable0 vss {cwire*cfac}
* 1 fin: static gate
Np19a fall_nor0 t5b vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np19b fall_enable0 t0b fall_nor0 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn19a fall_enable0 t5b vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn19b fall_enable0 t0b vss vss nmos_lvt nfin=1
Cw_fall_nor0 fall_nor0 vss {cwire*cfac}
Cw_fall_enable0 fall_enable0 vss {cwire*cfac}

* bit 1 enables
* 1 fin: static gate
Np20a rise_nor1 t5 vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np20b rise_enable1 t1 rise_nor1 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn20a rise_enable1 t5 vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn20b rise_enable1 t1 vss vss nmos_lvt nfin=1
Cw_rise_nor1 rise_nor1 vss {cwire*cfac}
Cw_rise_enable1 rise_enable1 vss {cwire*cfac}
* 1 fin: static gate
Np21a fall_nor1 t5b vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np21b fall_enable1 t1b fall_nor1 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn21a fall_enable1 t5b vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn21b fall_enable1 t1b vss vss nmos_lvt nfin=1
Cw_fall_nor1 fall_nor1 vss {cwire*cfac}
Cw_fall_enable1 fall_enable1 vss {cwire*cfac}

* bit 2 enables
* 1 fin: static gate
Np22a rise_nor2 t5 vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np22b rise_enable2 t2 rise_nor2 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn22a rise_enable2 t5 vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn22b rise_enable2 t2 vss vss nmos_lvt nfin=1
Cw_rise_nor2 rise_nor2 vss {cwire*cfac}
Cw_rise_enable2 rise_enable2 vss {cwire*cfac}
* 1 fin: static gate
Np23a fall_nor2 t5b vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np23b fall_enable2 t2b fall_nor2 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn23a fall_enable2 t5b vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn23b fall_enable2 t2b vss vss nmos_lvt nfin=1
Cw_fall_nor2 fall_nor2 vss {cwire*cfac}
Cw_fall_enable2 fall_enable2 vss {cwire*cfac}

* bit 3 enables
* 1 fin: static gate
Np24a rise_nor3 t5 vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np24b rise_enable3 t3 rise_nor3 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn24a rise_enable3 t5 vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn24b rise_enable3 t3 vss vss nmos_lvt nfin=1
Cw_rise_nor3 rise_nor3 vss {cwire*cfac}
Cw_rise_enable3 rise_enable3 vss {cwire*cfac}
* 1 fin: static gate
Np25a fall_nor3 t5b vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np25b fall_enable3 t3b fall_nor3 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn25a fall_enable3 t5b vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn25b fall_enable3 t3b vss vss nmos_lvt nfin=1
Cw_fall_nor3 fall_nor3 vss {cwire*cfac}
Cw_fall_enable3 fall_enable3 vss {cwire*cfac}

* bit 4 enables
* 1 fin: static gate
Np26a rise_nor4 t5 vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np26b rise_enable4 t4 rise_nor4 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn26a rise_enable4 t5 vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn26b rise_enable4 t4 vss vss nmos_lvt nfin=1
Cw_rise_nor4 rise_nor4 vss {cwire*cfac}
Cw_rise_enable4 rise_enable4 vss {cwire*cfac}
* 1 fin: static gate
Np27a fall_nor4 t5b vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np27b fall_enable4 t4b fall_nor4 vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn27a fall_enable4 t5b vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn27b fall_enable4 t4b vss vss nmos_lvt nfin=1
Cw_fall_nor4 fall_nor4 vss {cwire*cfac}
Cw_fall_enable4 fall_enable4 vss {cwire*cfac}

* the capacitors are fitted for 0.5 ps of ui mismatch a step at tt, not set in binary ratio, because an open
* switch leaves its plate on wire and drain capacitance and the delay grows faster than the load
* rise side
* one step
Crise0 rise_trim rise_plate0 {0.243f*cfac}
* 1 fin: switch time constant short against the edge
Nsw_rise0 rise_plate0 rise_enable0 vss vss nmos_lvt nfin=1
Cw_rise_plate0 rise_plate0 vss {cwire*cfac}
* two steps
Crise1 rise_trim rise_plate1 {0.446f*cfac}
* 1 fin: switch time constant short against the edge
Nsw_rise1 rise_plate1 rise_enable1 vss vss nmos_lvt nfin=1
Cw_rise_plate1 rise_plate1 vss {cwire*cfac}
* four steps
Crise2 rise_trim rise_plate2 {0.722f*cfac}
* 2 fins: switch time constant short against the edge
Nsw_rise2 rise_plate2 rise_enable2 vss vss nmos_lvt nfin=2
Cw_rise_plate2 rise_plate2 vss {cwire*cfac}
* eight steps
Crise3 rise_trim rise_plate3 {1.284f*cfac}
* 4 fins: switch time constant short against the edge
Nsw_rise3 rise_plate3 rise_enable3 vss vss nmos_lvt nfin=4
Cw_rise_plate3 rise_plate3 vss {cwire*cfac}
* sixteen steps
Crise4 rise_trim rise_plate4 {2.417f*cfac}
* 8 fins: switch time constant short against the edge
Nsw_rise4 rise_plate4 rise_enable4 vss vss nmos_lvt nfin=8
Cw_rise_plate4 rise_plate4 vss {cwire*cfac}

* fall side
* one step
Cfall0 fall_trim fall_plate0 {0.423f*cfac}
* 1 fin: switch time constant short against the edge
Nsw_fall0 fall_plate0 fall_enable0 vss vss nmos_lvt nfin=1
Cw_fall_plate0 fall_plate0 vss {cwire*cfac}
* two steps
Cfall1 fall_trim fall_plate1 {0.706f*cfac}
* 1 fin: switch time constant short against the edge
Nsw_fall1 fall_plate1 fall_enable1 vss vss nmos_lvt nfin=1
Cw_fall_plate1 fall_plate1 vss {cwire*cfac}
* four steps
Cfall2 fall_trim fall_plate2 {1.292f*cfac}
* 2 fins: switch time constant short against the edge
Nsw_fall2 fall_plate2 fall_enable2 vss vss nmos_lvt nfin=2
Cw_fall_plate2 fall_plate2 vss {cwire*cfac}
* eight steps
Cfall3 fall_trim fall_plate3 {2.480f*cfac}
* 4 fins: switch time constant short against the edge
Nsw_fall3 fall_plate3 fall_enable3 vss vss nmos_lvt nfin=4
Cw_fall_plate3 fall_plate3 vss {cwire*cfac}
* sixteen steps
Cfall4 fall_trim fall_plate4 {4.875f*cfac}
* 8 fins: switch time constant short against the edge
Nsw_fall4 fall_plate4 fall_enable4 vss vss nmos_lvt nfin=8
Cw_fall_plate4 fall_plate4 vss {cwire*cfac}

* one step, on for every code below 32
Crise_extra rise_trim rise_plate_extra {0.249f*cfac}
* 1 fin: same as bit 0
Nsw_rise_extra rise_plate_extra t5b vss vss nmos_lvt nfin=1
Cw_rise_plate_extra rise_plate_extra vss {cwire*cfac}

.ends dcc

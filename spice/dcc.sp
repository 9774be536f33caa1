* dcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd vss
.subckt dcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd vss

* trim bias
* ibias only reaches this gate, so no edge of the clock path can kick the bias block's replica
* each mirror is drawn as eight or more slices, each its own device, so that no single offset sets a ramp current
* 8 one-fin slices over 1 kohm: half the replica tail, 50 uA
Nreference0 bias_p ibias reference_degen vss nmos_lvt nfin=1
Nreference1 bias_p ibias reference_degen vss nmos_lvt nfin=1
Nreference2 bias_p ibias reference_degen vss nmos_lvt nfin=1
Nreference3 bias_p ibias reference_degen vss nmos_lvt nfin=1
Nreference4 bias_p ibias reference_degen vss nmos_lvt nfin=1
Nreference5 bias_p ibias reference_degen vss nmos_lvt nfin=1
Nreference6 bias_p ibias reference_degen vss nmos_lvt nfin=1
Nreference7 bias_p ibias reference_degen vss nmos_lvt nfin=1
Rreference reference_degen vss {1k*rfac}
* 8 one-fin slices: about 6 uA a fin, so the 14-fin source copies it 1.75 times
Nbias_p0 bias_p bias_p vdd vdd pmos_lvt nfin=1
Nbias_p1 bias_p bias_p vdd vdd pmos_lvt nfin=1
Nbias_p2 bias_p bias_p vdd vdd pmos_lvt nfin=1
Nbias_p3 bias_p bias_p vdd vdd pmos_lvt nfin=1
Nbias_p4 bias_p bias_p vdd vdd pmos_lvt nfin=1
Nbias_p5 bias_p bias_p vdd vdd pmos_lvt nfin=1
Nbias_p6 bias_p bias_p vdd vdd pmos_lvt nfin=1
Nbias_p7 bias_p bias_p vdd vdd pmos_lvt nfin=1
* 8 one-fin slices: 50 uA into the nmos diode
Nmirror0 bias_n bias_p vdd vdd pmos_lvt nfin=1
Nmirror1 bias_n bias_p vdd vdd pmos_lvt nfin=1
Nmirror2 bias_n bias_p vdd vdd pmos_lvt nfin=1
Nmirror3 bias_n bias_p vdd vdd pmos_lvt nfin=1
Nmirror4 bias_n bias_p vdd vdd pmos_lvt nfin=1
Nmirror5 bias_n bias_p vdd vdd pmos_lvt nfin=1
Nmirror6 bias_n bias_p vdd vdd pmos_lvt nfin=1
Nmirror7 bias_n bias_p vdd vdd pmos_lvt nfin=1
* 8 one-fin slices: about 6 uA a fin, so the 20-fin source copies it 2.5 times
Nbias_n0 bias_n bias_n vss vss nmos_lvt nfin=1
Nbias_n1 bias_n bias_n vss vss nmos_lvt nfin=1
Nbias_n2 bias_n bias_n vss vss nmos_lvt nfin=1
Nbias_n3 bias_n bias_n vss vss nmos_lvt nfin=1
Nbias_n4 bias_n bias_n vss vss nmos_lvt nfin=1
Nbias_n5 bias_n bias_n vss vss nmos_lvt nfin=1
Nbias_n6 bias_n bias_n vss vss nmos_lvt nfin=1
Nbias_n7 bias_n bias_n vss vss nmos_lvt nfin=1
* 40 fF: holds the gates of the sources against the kick of their drains
Cbias_p vdd bias_p {40f*cfac}
Cbias_n bias_n vss {40f*cfac}
Cw_reference_degen reference_degen vss {cwire*cfac}
Cw_bias_p bias_p vss {cwire*cfac}
Cw_bias_n bias_n vss {cwire*cfac}

* input buffer
* 8 fins: drives the trim stage's switch and pull-down, still a light load on the 50 ohm source
Np1 entry ckin vdd vdd pmos_lvt nfin=256
* 8 fins: matches the pmos
Nn1 entry ckin vss vss nmos_lvt nfin=256
Cw_entry entry vss {cwire*cfac}

* rising-edge trim stage
* the rising edge is a ramp of constant current, so a trim capacitor adds a delay of about c*vdd/2/i.
* the sources sit at the rails, so the switches' drop never reaches their gate-source voltage
* the two ramps run at different currents so that the path's own mismatch at trim 64 stays near zero
* 14 one-fin slices: 88 uA source, 1.75 times the diode
Nrise_source0 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source1 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source2 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source3 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source4 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source5 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source6 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source7 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source8 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source9 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source10 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source11 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source12 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
Nrise_source13 rise_source bias_p vdd vdd pmos_lvt nfin=1 m=32
* 8 fins: switch, its drop under 0.1 V at 88 uA
Np3 rise_trim entry rise_source vdd pmos_lvt nfin=256
* 24 fins: seven times the ramp current at ss, so the trim capacitors barely slow the other edge
Nn2 rise_trim entry vss vss nmos_lvt nfin=768
Cw_rise_source rise_source vss {cwire*cfac}
Cw_rise_trim rise_trim vss {cwire*cfac}

* sensing stage
* 12 fins: drives the falling-edge stage's pull-up and switch
Np4 sense rise_trim vdd vdd pmos_lvt nfin=384
* 10 fins: switches near half supply
Nn3 sense rise_trim vss vss nmos_lvt nfin=320
Cw_sense sense vss {cwire*cfac}

* falling-edge trim stage
* 32 fins: five times the ramp current at ss, so the trim capacitors barely slow the other edge
Np5 fall_trim sense vdd vdd pmos_lvt nfin=1024
* 8 fins: switch, its drop under 0.1 V at 125 uA
Nn4 fall_trim sense fall_source vss nmos_lvt nfin=256
* 20 fins in 2-fin slices: 125 uA source, 2.5 times the diode
Nfall_source0 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source1 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source2 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source3 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source4 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source5 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source6 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source7 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source8 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Nfall_source9 fall_source bias_n vss vss nmos_lvt nfin=2 m=32
Cw_fall_source fall_source vss {cwire*cfac}
Cw_fall_trim fall_trim vss {cwire*cfac}

* restoring stage
* 20 fins: drives the split and, through the pass gate, the ck8 driver at fanout 3
Np6 restore fall_trim vdd vdd pmos_lvt nfin=20
* 16 fins: matches the pmos
Nn6 restore fall_trim vss vss nmos_lvt nfin=16
Cw_restore restore vss {cwire*cfac}

* complementary split
* 10 fins: drives the ck8b output inverter
Np7 drive_ck8b restore vdd vdd pmos_lvt nfin=10
* 8 fins: drives the ck8b output inverter
Nn7 drive_ck8b restore vss vss nmos_lvt nfin=8
* 8 fins: pass gate matches the delay of inverter 7
Np8 drive_ck8 vss restore vdd pmos_lvt nfin=8
* 8 fins: pass gate matches the delay of inverter 7
Nn8 drive_ck8 vdd restore vss nmos_lvt nfin=8
Cw_drive_ck8 drive_ck8 vss {cwire*cfac}
Cw_drive_ck8b drive_ck8b vss {cwire*cfac}

* alignment latch
* 2 fins: aligns the edges without fighting the drivers
Np9 drive_ck8 drive_ck8b vdd vdd pmos_lvt nfin=2
* 2 fins: aligns the edges without fighting the drivers
Nn9 drive_ck8 drive_ck8b vss vss nmos_lvt nfin=2
* 2 fins: aligns the edges without fighting the drivers
Np10 drive_ck8b drive_ck8 vdd vdd pmos_lvt nfin=2
* 2 fins: aligns the edges without fighting the drivers
Nn10 drive_ck8b drive_ck8 vss vss nmos_lvt nfin=2

* output drivers
* 28 fins: 31 fF of clock load, balanced with the nmos
Np11 ck8 drive_ck8 vdd vdd pmos_lvt nfin=28
* 24 fins: 31 fF of clock load, 18 ps edges at tt
Nn11 ck8 drive_ck8 vss vss nmos_lvt nfin=24
* 28 fins: matches ck8
Np12 ck8b drive_ck8b vdd vdd pmos_lvt nfin=28
* 24 fins: matches ck8
Nn12 ck8b drive_ck8b vss vss nmos_lvt nfin=24
Cw_ck8 ck8 vss {cwire*cfac}
Cw_ck8b ck8b vss {cwire*cfac}

* trim units
Xrise0 rise_trim t6 t0 vdd vss dcc_rise_unit units=1 capacitance=0.46f
Xrise1 rise_trim t6 t1 vdd vss dcc_rise_unit units=2 capacitance=0.46f
Xrise2 rise_trim t6 t2 vdd vss dcc_rise_unit units=4 capacitance=0.46f
Xrise3 rise_trim t6 t3 vdd vss dcc_rise_unit units=8 capacitance=0.46f
Xrise4 rise_trim t6 t4 vdd vss dcc_rise_unit units=16 capacitance=0.46f
Xrise5 rise_trim t6 t5 vdd vss dcc_rise_unit units=32 capacitance=0.46f
Xrise_extra rise_trim t6 vss vdd vss dcc_rise_unit units=1 capacitance=0.46f
Xfall0 fall_trim t6 t0 vdd vss dcc_fall_unit units=1 capacitance=0.91f
Xfall1 fall_trim t6 t1 vdd vss dcc_fall_unit units=2 capacitance=0.91f
Xfall2 fall_trim t6 t2 vdd vss dcc_fall_unit units=4 capacitance=0.91f
Xfall3 fall_trim t6 t3 vdd vss dcc_fall_unit units=8 capacitance=0.91f
Xfall4 fall_trim t6 t4 vdd vss dcc_fall_unit units=16 capacitance=0.91f
Xfall5 fall_trim t6 t5 vdd vss dcc_fall_unit units=32 capacitance=0.91f
Cnull_fall fall_trim vss {30.0f*cfac}

.ends dcc

.subckt dcc_rise_unit node select bit vdd vss units=1 capacitance=0.1f
Np1 nor select vdd vdd pmos_lvt nfin=1 m={units}
Np2 enable bit nor vdd pmos_lvt nfin=1 m={units}
Nn1 enable select vss vss nmos_lvt nfin=1 m={units}
Nn2 enable bit vss vss nmos_lvt nfin=1 m={units}
Nswitch node enable plate vss nmos_lvt nfin=32 m={units}
Ctrim plate vss {capacitance*cfac} m={units}
Cw_nor nor vss {cwire*cfac} m={units}
Cw_enable enable vss {cwire*cfac} m={units}
Cw_plate plate vss {cwire*cfac} m={units}
.ends dcc_rise_unit

.subckt dcc_fall_unit node select bit vdd vss units=1 capacitance=0.1f
Np1 enable_b select vdd vdd pmos_lvt nfin=1 m={units}
Np2 enable_b bit vdd vdd pmos_lvt nfin=1 m={units}
Nn1 enable_b select stack vss nmos_lvt nfin=1 m={units}
Nn2 stack bit vss vss nmos_lvt nfin=1 m={units}
Nswitch node enable_b plate vdd pmos_lvt nfin=32 m={units}
Nkeeper plate enable_b vss vss nmos_lvt nfin=32 m={units}
Ctrim plate vss {capacitance*cfac} m={units}
Cw_stack stack vss {cwire*cfac} m={units}
Cw_enable enable_b vss {cwire*cfac} m={units}
Cw_plate plate vss {cwire*cfac} m={units}
.ends dcc_fall_unit

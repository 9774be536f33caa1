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
Np1 entry ckin vdd vdd pmos_lvt nfin=8
* 8 fins: matches the pmos
Nn1 entry ckin vss vss nmos_lvt nfin=8
Cw_entry entry vss {cwire*cfac}

* rising-edge trim stage
* the rising edge is a ramp of constant current, so a trim capacitor adds a delay of about c*vdd/2/i.
* the sources sit at the rails, so the switches' drop never reaches their gate-source voltage
* the two ramps run at different currents so that the path's own mismatch at trim 64 stays near zero
* 14 one-fin slices: 88 uA source, 1.75 times the diode
Nrise_source0 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source1 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source2 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source3 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source4 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source5 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source6 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source7 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source8 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source9 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source10 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source11 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source12 rise_source bias_p vdd vdd pmos_lvt nfin=1
Nrise_source13 rise_source bias_p vdd vdd pmos_lvt nfin=1
* 8 fins: switch, its drop under 0.1 V at 88 uA
Np3 rise_trim entry rise_source vdd pmos_lvt nfin=8
* 24 fins: seven times the ramp current at ss, so the trim capacitors barely slow the other edge
Nn2 rise_trim entry vss vss nmos_lvt nfin=24
Cw_rise_source rise_source vss {cwire*cfac}
Cw_rise_trim rise_trim vss {cwire*cfac}

* sensing stage
* 12 fins: drives the falling-edge stage's pull-up and switch
Np4 sense rise_trim vdd vdd pmos_lvt nfin=12
* 10 fins: switches near half supply
Nn3 sense rise_trim vss vss nmos_lvt nfin=10
Cw_sense sense vss {cwire*cfac}

* falling-edge trim stage
* 32 fins: five times the ramp current at ss, so the trim capacitors barely slow the other edge
Np5 fall_trim sense vdd vdd pmos_lvt nfin=32
* 8 fins: switch, its drop under 0.1 V at 125 uA
Nn4 fall_trim sense fall_source vss nmos_lvt nfin=8
* 20 fins in 2-fin slices: 125 uA source, 2.5 times the diode
Nfall_source0 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source1 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source2 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source3 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source4 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source5 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source6 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source7 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source8 fall_source bias_n vss vss nmos_lvt nfin=2
Nfall_source9 fall_source bias_n vss vss nmos_lvt nfin=2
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

* trim inverters
* 1 fin: static trim input
Np13 t0b t0 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn13 t0b t0 vss vss nmos_lvt nfin=1
Cw_t0b t0b vss {cwire*cfac}
* 1 fin: static trim input
Np14 t1b t1 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn14 t1b t1 vss vss nmos_lvt nfin=1
Cw_t1b t1b vss {cwire*cfac}
* 1 fin: static trim input
Np15 t2b t2 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn15 t2b t2 vss vss nmos_lvt nfin=1
Cw_t2b t2b vss {cwire*cfac}
* 1 fin: static trim input
Np16 t3b t3 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn16 t3b t3 vss vss nmos_lvt nfin=1
Cw_t3b t3b vss {cwire*cfac}
* 1 fin: static trim input
Np17 t4b t4 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn17 t4b t4 vss vss nmos_lvt nfin=1
Cw_t4b t4b vss {cwire*cfac}
* 1 fin: static trim input
Np18 t5b t5 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn18 t5b t5 vss vss nmos_lvt nfin=1
Cw_t5b t5b vss {cwire*cfac}
* 1 fin: static trim input
Np19 t6b t6 vdd vdd pmos_lvt nfin=1
* 1 fin: static trim input
Nn19 t6b t6 vss vss nmos_lvt nfin=1
Cw_t6b t6b vss {cwire*cfac}

* codes above 64 switch capacitors onto the falling-edge node and lengthen the high time.
* codes below 64 switch them onto the rising-edge node, one step more than the code gives, and shorten it.
* the capacitors are fitted, not set in binary ratio, because an open switch leaves its plate on
* wire and drain capacitance and the delay grows faster than the capacitor
* rise side
Xrise0 rise_trim t6 t0 vdd vss dcc_trim_bit capacitance=0.097f fins=1
Xrise1 rise_trim t6 t1 vdd vss dcc_trim_bit capacitance=0.151f fins=1
Xrise2 rise_trim t6 t2 vdd vss dcc_trim_bit capacitance=0.233f fins=1
Xrise3 rise_trim t6 t3 vdd vss dcc_trim_bit capacitance=0.391f fins=2
Xrise4 rise_trim t6 t4 vdd vss dcc_trim_bit capacitance=0.681f fins=3
Xrise5 rise_trim t6 t5 vdd vss dcc_trim_bit capacitance=1.255f fins=6
* one step, on for every code below 64
Xrise_extra rise_trim t6 vss vdd vss dcc_trim_bit capacitance=0.095f fins=1

* fall side
Xfall0 fall_trim t6b t0b vdd vss dcc_trim_bit capacitance=0.117f fins=1
Xfall1 fall_trim t6b t1b vdd vss dcc_trim_bit capacitance=0.191f fins=1
Xfall2 fall_trim t6b t2b vdd vss dcc_trim_bit capacitance=0.3f fins=1
Xfall3 fall_trim t6b t3b vdd vss dcc_trim_bit capacitance=0.519f fins=2
Xfall4 fall_trim t6b t4b vdd vss dcc_trim_bit capacitance=0.931f fins=3
Xfall5 fall_trim t6b t5b vdd vss dcc_trim_bit capacitance=1.738f fins=6

.ends dcc

* one trim bit: its capacitor is switched to vss while both selects are low
.subckt dcc_trim_bit node select bit vdd vss capacitance=0.29f fins=1
* 1 fin: static gate
Np1 nor select vdd vdd pmos_lvt nfin=1
* 1 fin: static gate
Np2 enable bit nor vdd pmos_lvt nfin=1
* 1 fin: static gate
Nn1 enable select vss vss nmos_lvt nfin=1
* 1 fin: static gate
Nn2 enable bit vss vss nmos_lvt nfin=1
Cw_nor nor vss {cwire*cfac}
Cw_enable enable vss {cwire*cfac}
Ctrim node plate {capacitance*cfac}
* one fin for each 0.3 fF or so: switch time constant short against the ramp
Nswitch plate enable vss vss nmos_lvt nfin={fins}
Cw_plate plate vss {cwire*cfac}
.ends dcc_trim_bit

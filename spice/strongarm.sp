* strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss
.subckt strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss

* input pair and tail
* 16 fins: gm sixteen times a trim unit
Ninput_p integ_p inp tail vss nmos_lvt nfin=16
* 16 fins: matches input_p
Ninput_n integ_n inn tail vss nmos_lvt nfin=16
* 16 fins: carries the input and trim pairs together
Ntail tail strobe vss vss nmos_lvt nfin=16
Cw_tail tail vss {cwire*cfac}
Cw_integ_p integ_p vss {cwire*cfac}
Cw_integ_n integ_n vss {cwire*cfac}

* regenerative pair
* 4 fins: decides 0.4 mV within 80 ps at ss
Nlatch_np latch_p latch_n integ_p vss nmos_lvt nfin=4
* 4 fins: matches latch_np
Nlatch_nn latch_n latch_p integ_n vss nmos_lvt nfin=4
* 4 fins: pulls the losing side back to vdd
Nlatch_pp latch_p latch_n vdd vdd pmos_lvt nfin=4
* 4 fins: matches latch_pp
Nlatch_pn latch_n latch_p vdd vdd pmos_lvt nfin=4
Cw_latch_p latch_p vss {cwire*cfac}
Cw_latch_n latch_n vss {cwire*cfac}

* reset while strobe is low
* 4 fins: integration nodes carry 80 fins of drain
Nreset_ip integ_p strobe vdd vdd pmos_lvt nfin=4
* 4 fins: matches reset_ip
Nreset_in integ_n strobe vdd vdd pmos_lvt nfin=4
* 2 fins: the low half of strobe is 2 ns
Nreset_lp latch_p strobe vdd vdd pmos_lvt nfin=2
* 2 fins: matches reset_lp
Nreset_ln latch_n strobe vdd vdd pmos_lvt nfin=2

* trim rails
* a unit pair with its gates 24 mV apart moves the trip point by about 1.2 mV, so one code is 2.3 mV at tt
Rrail_top vdd rail_hi {37.6k*rfac}
Rrail_mid rail_hi rail_lo {4.85k*rfac}
Rrail_bottom rail_lo vss {97.55k*rfac}
* 100f: holds the rails against kickback from the trim gates
Crail_hi rail_hi vss {100f*cfac}
* 100f: matches rail_hi
Crail_lo rail_lo vss {100f*cfac}
Cw_rail_hi rail_hi vss {cwire*cfac}
Cw_rail_lo rail_lo vss {cwire*cfac}

* centring unit, so that code 32 is no trim
* the passes are pmos only, because the rails sit near 0.5 V where an nmos would barely conduct
* 1 fin: matches the bit 0 passes
Npass_fixed_p trim_p_fixed vss rail_hi vdd pmos_lvt nfin=1
* 1 fin: matches the bit 0 passes
Npass_fixed_n trim_n_fixed vss rail_lo vdd pmos_lvt nfin=1
* 1 fin: one unit toward inp
Ntrim_p_fixed integ_p trim_p_fixed tail vss nmos_lvt nfin=1
* 1 fin: matches trim_p_fixed
Ntrim_n_fixed integ_n trim_n_fixed tail vss nmos_lvt nfin=1
Cw_trim_p_fixed trim_p_fixed vss {cwire*cfac}
Cw_trim_n_fixed trim_n_fixed vss {cwire*cfac}

* code bit 0
* 1 fin: static
Nbar_p0 ost0_b ost0 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Nbar_n0 ost0_b ost0 vss vss nmos_lvt nfin=1
Cw_ost0_b ost0_b vss {cwire*cfac}
* 1 fin: same time constant on every trim gate
Npass_hi_n0 trim_n0 ost0_b rail_hi vdd pmos_lvt nfin=1
* 1 fin: same time constant on every trim gate
Npass_lo_n0 trim_n0 ost0 rail_lo vdd pmos_lvt nfin=1
* 1 fin: same time constant on every trim gate
Npass_hi_p0 trim_p0 ost0 rail_hi vdd pmos_lvt nfin=1
* 1 fin: same time constant on every trim gate
Npass_lo_p0 trim_p0 ost0_b rail_lo vdd pmos_lvt nfin=1
* 1 fin: weight of bit 0
Ntrim_p0 integ_p trim_p0 tail vss nmos_lvt nfin=1
* 1 fin: weight of bit 0
Ntrim_n0 integ_n trim_n0 tail vss nmos_lvt nfin=1
Cw_trim_p0 trim_p0 vss {cwire*cfac}
Cw_trim_n0 trim_n0 vss {cwire*cfac}

* code bit 1
* 1 fin: static
Nbar_p1 ost1_b ost1 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Nbar_n1 ost1_b ost1 vss vss nmos_lvt nfin=1
Cw_ost1_b ost1_b vss {cwire*cfac}
* 2 fins: same time constant on every trim gate
Npass_hi_n1 trim_n1 ost1_b rail_hi vdd pmos_lvt nfin=2
* 2 fins: same time constant on every trim gate
Npass_lo_n1 trim_n1 ost1 rail_lo vdd pmos_lvt nfin=2
* 2 fins: same time constant on every trim gate
Npass_hi_p1 trim_p1 ost1 rail_hi vdd pmos_lvt nfin=2
* 2 fins: same time constant on every trim gate
Npass_lo_p1 trim_p1 ost1_b rail_lo vdd pmos_lvt nfin=2
* 2 fins: weight of bit 1
Ntrim_p1 integ_p trim_p1 tail vss nmos_lvt nfin=2
* 2 fins: weight of bit 1
Ntrim_n1 integ_n trim_n1 tail vss nmos_lvt nfin=2
Cw_trim_p1 trim_p1 vss {cwire*cfac}
Cw_trim_n1 trim_n1 vss {cwire*cfac}

* code bit 2
* 1 fin: static
Nbar_p2 ost2_b ost2 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Nbar_n2 ost2_b ost2 vss vss nmos_lvt nfin=1
Cw_ost2_b ost2_b vss {cwire*cfac}
* 4 fins: same time constant on every trim gate
Npass_hi_n2 trim_n2 ost2_b rail_hi vdd pmos_lvt nfin=4
* 4 fins: same time constant on every trim gate
Npass_lo_n2 trim_n2 ost2 rail_lo vdd pmos_lvt nfin=4
* 4 fins: same time constant on every trim gate
Npass_hi_p2 trim_p2 ost2 rail_hi vdd pmos_lvt nfin=4
* 4 fins: same time constant on every trim gate
Npass_lo_p2 trim_p2 ost2_b rail_lo vdd pmos_lvt nfin=4
* 4 fins: weight of bit 2
Ntrim_p2 integ_p trim_p2 tail vss nmos_lvt nfin=4
* 4 fins: weight of bit 2
Ntrim_n2 integ_n trim_n2 tail vss nmos_lvt nfin=4
Cw_trim_p2 trim_p2 vss {cwire*cfac}
Cw_trim_n2 trim_n2 vss {cwire*cfac}

* code bit 3
* 1 fin: static
Nbar_p3 ost3_b ost3 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Nbar_n3 ost3_b ost3 vss vss nmos_lvt nfin=1
Cw_ost3_b ost3_b vss {cwire*cfac}
* 8 fins: same time constant on every trim gate
Npass_hi_n3 trim_n3 ost3_b rail_hi vdd pmos_lvt nfin=8
* 8 fins: same time constant on every trim gate
Npass_lo_n3 trim_n3 ost3 rail_lo vdd pmos_lvt nfin=8
* 8 fins: same time constant on every trim gate
Npass_hi_p3 trim_p3 ost3 rail_hi vdd pmos_lvt nfin=8
* 8 fins: same time constant on every trim gate
Npass_lo_p3 trim_p3 ost3_b rail_lo vdd pmos_lvt nfin=8
* 8 fins: weight of bit 3
Ntrim_p3 integ_p trim_p3 tail vss nmos_lvt nfin=8
* 8 fins: weight of bit 3
Ntrim_n3 integ_n trim_n3 tail vss nmos_lvt nfin=8
Cw_trim_p3 trim_p3 vss {cwire*cfac}
Cw_trim_n3 trim_n3 vss {cwire*cfac}

* code bit 4
* 1 fin: static
Nbar_p4 ost4_b ost4 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Nbar_n4 ost4_b ost4 vss vss nmos_lvt nfin=1
Cw_ost4_b ost4_b vss {cwire*cfac}
* 16 fins: same time constant on every trim gate
Npass_hi_n4 trim_n4 ost4_b rail_hi vdd pmos_lvt nfin=16
* 16 fins: same time constant on every trim gate
Npass_lo_n4 trim_n4 ost4 rail_lo vdd pmos_lvt nfin=16
* 16 fins: same time constant on every trim gate
Npass_hi_p4 trim_p4 ost4 rail_hi vdd pmos_lvt nfin=16
* 16 fins: same time constant on every trim gate
Npass_lo_p4 trim_p4 ost4_b rail_lo vdd pmos_lvt nfin=16
* 16 fins: weight of bit 4
Ntrim_p4 integ_p trim_p4 tail vss nmos_lvt nfin=16
* 16 fins: weight of bit 4
Ntrim_n4 integ_n trim_n4 tail vss nmos_lvt nfin=16
Cw_trim_p4 trim_p4 vss {cwire*cfac}
Cw_trim_n4 trim_n4 vss {cwire*cfac}

* code bit 5
* 1 fin: static
Nbar_p5 ost5_b ost5 vdd vdd pmos_lvt nfin=1
* 1 fin: static
Nbar_n5 ost5_b ost5 vss vss nmos_lvt nfin=1
Cw_ost5_b ost5_b vss {cwire*cfac}
* 32 fins: same time constant on every trim gate
Npass_hi_n5 trim_n5 ost5_b rail_hi vdd pmos_lvt nfin=32
* 32 fins: same time constant on every trim gate
Npass_lo_n5 trim_n5 ost5 rail_lo vdd pmos_lvt nfin=32
* 32 fins: same time constant on every trim gate
Npass_hi_p5 trim_p5 ost5 rail_hi vdd pmos_lvt nfin=32
* 32 fins: same time constant on every trim gate
Npass_lo_p5 trim_p5 ost5_b rail_lo vdd pmos_lvt nfin=32
* 32 fins: weight of bit 5
Ntrim_p5 integ_p trim_p5 tail vss nmos_lvt nfin=32
* 32 fins: weight of bit 5
Ntrim_n5 integ_n trim_n5 tail vss nmos_lvt nfin=32
Cw_trim_p5 trim_p5 vss {cwire*cfac}
Cw_trim_n5 trim_n5 vss {cwire*cfac}

* set and reset from the falling side
* 1 fin: one gate of load
Nset_p set latch_p vdd vdd pmos_lvt nfin=1
* 1 fin: one gate of load
Nset_n set latch_p vss vss nmos_lvt nfin=1
* 1 fin: matches set
Nreset_p reset latch_n vdd vdd pmos_lvt nfin=1
* 1 fin: matches set
Nreset_n reset latch_n vss vss nmos_lvt nfin=1
Cw_set set vss {cwire*cfac}
Cw_reset reset vss {cwire*cfac}

* nor latch holds the decision while strobe is low
* 2 fins: two in series
Nhold_pa hold_mid reset vdd vdd pmos_lvt nfin=2
* 2 fins: two in series
Nhold_pb hold hold_b hold_mid vdd pmos_lvt nfin=2
* 1 fin: one gate of load
Nhold_na hold reset vss vss nmos_lvt nfin=1
* 1 fin: one gate of load
Nhold_nb hold hold_b vss vss nmos_lvt nfin=1
* 2 fins: two in series
Nhold_b_pa hold_b_mid set vdd vdd pmos_lvt nfin=2
* 2 fins: two in series
Nhold_b_pb hold_b hold hold_b_mid vdd pmos_lvt nfin=2
* 1 fin: two gates of load
Nhold_b_na hold_b set vss vss nmos_lvt nfin=1
* 1 fin: two gates of load
Nhold_b_nb hold_b hold vss vss nmos_lvt nfin=1
Cw_hold hold vss {cwire*cfac}
Cw_hold_b hold_b vss {cwire*cfac}
Cw_hold_mid hold_mid vss {cwire*cfac}
Cw_hold_b_mid hold_b_mid vss {cwire*cfac}

* output
* 2 fins: drives the logic input and its wire
Ndecision_p decision hold_b vdd vdd pmos_lvt nfin=2
* 2 fins: drives the logic input and its wire
Ndecision_n decision hold_b vss vss nmos_lvt nfin=2
Cw_decision decision vss {cwire*cfac}
.ends strongarm

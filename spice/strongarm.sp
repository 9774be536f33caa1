* strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss

* offset trim weight, which passes the rising strobe to its capacitor on inp while its bit is low and to
* the one on inn while it is high, and holds the other low
.subckt strongarm_kick strobe_k bit inp inn vdd vss units=1
* 1 fin: static
Nbar_p bit_b bit vdd vdd pmos_lvt nfin=1
* 1 fin: static
Nbar_n bit_b bit vss vss nmos_lvt nfin=1
Cw_bit_b bit_b vss {cwire*cfac}
* one fin a unit: with kick_p_pass_p a static gate, so that the kick is the edge of strobe_k
Nkick_p_pass_n kick_p bit_b strobe_k vss nmos_lvt nfin=1 m={units}
* one fin a unit: carries the top of the edge, where the nmos lets go
Nkick_p_pass_p kick_p bit strobe_k vdd pmos_lvt nfin=1 m={units}
* one fin a unit: holds kick_p low while the bit is high
Nkick_p_off kick_p bit vss vss nmos_lvt nfin=1 m={units}
* one fin a unit: matches kick_p_pass_n
Nkick_n_pass_n kick_n bit strobe_k vss nmos_lvt nfin=1 m={units}
* one fin a unit: matches kick_p_pass_p
Nkick_n_pass_p kick_n bit_b strobe_k vdd pmos_lvt nfin=1 m={units}
* one fin a unit: matches kick_p_off
Nkick_n_off kick_n bit_b vss vss nmos_lvt nfin=1 m={units}
Cw_kick_p kick_p vss {cwire*cfac}
Cw_kick_n kick_n vss {cwire*cfac}
* 0.232f a unit against about 120 fF at each input, duty_det's 100 fF among them: a code is 2.8 mV at
* tt, and since the kick scales with vdd the trim still reaches 80 mV at ss and a code stays under 3 mV
* at ff
Ckick_p kick_p inp {units*0.232f*cfac}
* matches Ckick_p
Ckick_n kick_n inn {units*0.232f*cfac}
.ends strongarm_kick

.subckt strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss

* strobe to the trim
* 16 fins: drives strobe_k's 64 fins and the delay
Nstrobe_b_p strobe_b strobe vdd vdd pmos_lvt nfin=16
* 16 fins: matches strobe_b_p
Nstrobe_b_n strobe_b strobe vss vss nmos_lvt nfin=16
* 64 fins: every kick settles within 15 ps of it at ss
Nstrobe_k_p strobe_k strobe_b vdd vdd pmos_lvt nfin=64
* 64 fins: matches strobe_k_p
Nstrobe_k_n strobe_k strobe_b vss vss nmos_lvt nfin=64
Cw_strobe_b strobe_b vss {cwire*cfac}
Cw_strobe_k strobe_k vss {cwire*cfac}

* strobe to the tail, 27 to 51 ps behind strobe_k over tt, ss and ff, so that every kick has settled at
* the inputs before the pair integrates
* 1 fin: slow stage of the delay
Ndelay1_p delay1 strobe_b vdd vdd pmos_lvt nfin=1
* 1 fin: slow stage of the delay
Ndelay1_n delay1 strobe_b vss vss nmos_lvt nfin=1
* 0.6f: with its one-fin inverter about 20 ps at ss
Cdelay1 delay1 vss {0.6f*cfac}
* 1 fin: slow stage of the delay
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt nfin=1
* 1 fin: slow stage of the delay
Ndelay2_n delay2 delay1 vss vss nmos_lvt nfin=1
* 0.6f: matches Cdelay1
Cdelay2 delay2 vss {0.6f*cfac}
Cw_delay1 delay1 vss {cwire*cfac}
Cw_delay2 delay2 vss {cwire*cfac}
* 8 fins: drives the tail and the four reset devices, 28 fins
Nclock_p clock delay2 vdd vdd pmos_lvt nfin=8
* 8 fins: matches clock_p
Nclock_n clock delay2 vss vss nmos_lvt nfin=8
Cw_clock clock vss {cwire*cfac}

* input pair and tail, from which the trim draws no current
* 32 fins: carries the whole tail, so that the latch's offset reaches the input at 0.8 of its own
Ninput_p integ_p inp tail vss nmos_lvt nfin=32
* 32 fins: matches input_p
Ninput_n integ_n inn tail vss nmos_lvt nfin=32
* 16 fins: resolves 0.4 mV in 140 ps at ss
Ntail tail clock vss vss nmos_lvt nfin=16
Cw_tail tail vss {cwire*cfac}
Cw_integ_p integ_p vss {cwire*cfac}
Cw_integ_n integ_n vss {cwire*cfac}

* regenerative pair, one-fin units so that each device draws a quarter of a single device's offset
* 16 units: 3 mV of sigma, 2.4 mV at the input
Nlatch_np latch_p latch_n integ_p vss nmos_lvt nfin=1 m=16
* 16 units: matches latch_np
Nlatch_nn latch_n latch_p integ_n vss nmos_lvt nfin=1 m=16
* 8 units: acts after the nmos pair, so its 4.2 mV of sigma moves the trip point 0.9 mV
Nlatch_pp latch_p latch_n vdd vdd pmos_lvt nfin=1 m=8
* 8 units: matches latch_pp
Nlatch_pn latch_n latch_p vdd vdd pmos_lvt nfin=1 m=8
Cw_latch_p latch_p vss {cwire*cfac}
Cw_latch_n latch_n vss {cwire*cfac}

* reset while the delayed strobe is low
* 4 fins: the integration nodes carry 48 fins of source and drain
Nreset_ip integ_p clock vdd vdd pmos_lvt nfin=4
* 4 fins: matches reset_ip
Nreset_in integ_n clock vdd vdd pmos_lvt nfin=4
* 2 fins: the low half of strobe is at least 1 ns
Nreset_lp latch_p clock vdd vdd pmos_lvt nfin=2
* 2 fins: matches reset_lp
Nreset_ln latch_n clock vdd vdd pmos_lvt nfin=2

* offset trim, each weight kicking one input through its capacitor just before the pair integrates, so
* that the trim moves the input itself and draws nothing from the tail. The centre unit, always on
* inp, makes code 32 no trim.
* 0.232f: one unit kicked from strobe_k
Ccentre_p strobe_k inp {0.232f*cfac}
* 0.232f: loads inn as Ccentre_p loads inp
Ccentre_n inn vss {0.232f*cfac}
Xweight0 strobe_k ost0 inp inn vdd vss strongarm_kick units=1
Xweight1 strobe_k ost1 inp inn vdd vss strongarm_kick units=2
Xweight2 strobe_k ost2 inp inn vdd vss strongarm_kick units=4
Xweight3 strobe_k ost3 inp inn vdd vss strongarm_kick units=8
Xweight4 strobe_k ost4 inp inn vdd vss strongarm_kick units=16
Xweight5 strobe_k ost5 inp inn vdd vss strongarm_kick units=32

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

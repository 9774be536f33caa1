* tspc_div2 ck q qb vdd vss
.subckt tspc_div2 ck q qb vdd vss

* sampling stage
* 2 fins: the two-high stack settles within the low half at ss
Np1 sample_mid state vdd vdd pmos_lvt nfin=2
* 2 fins: matches p1 in the stack
Np2 sample ck sample_mid vdd pmos_lvt nfin=2
* 1 fin: one gate and wire on the node
Nn1 sample state vss vss nmos_lvt nfin=1
Cw_sample sample vss {cwire*cfac}
Cw_sample_mid sample_mid vss {cwire*cfac}

* precharged stage
* 1 fin: precharge has the whole low half
Np3 precharge ck vdd vdd pmos_lvt nfin=1
* 2 fins: fast discharge after the rising edge
Nn2 precharge sample precharge_mid vss nmos_lvt nfin=2
* 2 fins: matches n2 in the stack
Nn3 precharge_mid ck vss vss nmos_lvt nfin=2
Cw_precharge precharge vss {cwire*cfac}
Cw_precharge_mid precharge_mid vss {cwire*cfac}

* state stage
* 2 fins: drives the feedback and the buffer
Np4 state precharge vdd vdd pmos_lvt nfin=2
* 2 fins: with n5 matches p4
Nn4 state ck state_mid vss nmos_lvt nfin=2
* 2 fins: matches n4 in the stack
Nn5 state_mid precharge vss vss nmos_lvt nfin=2
Cw_state state vss {cwire*cfac}
Cw_state_mid state_mid vss {cwire*cfac}

* output buffers
* 3 fins: drives the split, light on the dynamic state node
Np6 buffer state vdd vdd pmos_lvt nfin=3
* 3 fins: drives the split, light on the dynamic state node
Nn6 buffer state vss vss nmos_lvt nfin=3
Cw_buffer buffer vss {cwire*cfac}

* 4 fins: drives the qb output inverter
Np7 drive_qb buffer vdd vdd pmos_lvt nfin=4
* 4 fins: drives the qb output inverter
Nn7 drive_qb buffer vss vss nmos_lvt nfin=4
* 4 fins: pass gate matches the delay of inverter 7
Np8 drive_q vss buffer vdd pmos_lvt nfin=4
* 4 fins: pass gate matches the delay of inverter 7
Nn8 drive_q vdd buffer vss nmos_lvt nfin=4
Cw_drive_q drive_q vss {cwire*cfac}
Cw_drive_qb drive_qb vss {cwire*cfac}

* alignment latch
* 1 fin: aligns the edges without fighting the drivers
Np9 drive_q drive_qb vdd vdd pmos_lvt nfin=1
* 1 fin: aligns the edges without fighting the drivers
Nn9 drive_q drive_qb vss vss nmos_lvt nfin=1
* 1 fin: aligns the edges without fighting the drivers
Np10 drive_qb drive_q vdd vdd pmos_lvt nfin=1
* 1 fin: aligns the edges without fighting the drivers
Nn10 drive_qb drive_q vss vss nmos_lvt nfin=1

* 10 fins: 8 fF and a divider clock input, 10 to 14 ps edges at tt
Np11 q drive_q vdd vdd pmos_lvt nfin=10
* 10 fins: 8 fF and a divider clock input, 10 to 14 ps edges at tt
Nn11 q drive_q vss vss nmos_lvt nfin=10
* 10 fins: matches q
Np12 qb drive_qb vdd vdd pmos_lvt nfin=10
* 10 fins: matches q
Nn12 qb drive_qb vss vss nmos_lvt nfin=10
Cw_q q vss {cwire*cfac}
Cw_qb qb vss {cwire*cfac}

.ends tspc_div2

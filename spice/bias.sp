* bias ibias en vbn vdd vss
.subckt bias ibias en vbn vdd vss

* the unit tail runs close to triode at its 0.18 V drain, so its current follows its drain voltage.
* the replica stacks a pair device on two units so that their drain copies the driver tail drain.
* two post tail units, each its own instance
Ntail0 replica_source ibias vss vss nmos_lvt nfin=2
Ntail1 replica_source ibias vss vss nmos_lvt nfin=2
* 8 fins: 12.5 uA per fin as in the driver pairs
Npair ibias replica_gate replica_source vss nmos_slvt nfin=8
Cw_replica_source replica_source vss {cwire*cfac}

* pair gate near the mux high level
* 10 uA divider, 0.543 V at 0.7 V
Rtop vdd replica_gate {15k*rfac}
Rbottom replica_gate vss {52k*rfac}
Cw_replica_gate replica_gate vss {cwire*cfac}

* enable
* the replica keeps sinking the bench current while disabled, so ibias never floats up.
* minimum size inverter
Nenable_p enb en vdd vdd pmos_lvt nfin=1
Nenable_n enb en vss vss nmos_lvt nfin=1
* pass and pull-down, minimum size: no dc current
Npass_n ibias en vbn vss nmos_lvt nfin=1
Npass_p ibias enb vbn vdd pmos_lvt nfin=1
Noff vbn enb vss vss nmos_lvt nfin=1
Cw_enb enb vss {cwire*cfac}
Cw_vbn vbn vss {cwire*cfac}

.ends bias

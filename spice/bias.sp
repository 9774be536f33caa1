* bias ibias en vbn vdd vss

* replica slice, an eighth of the replica: a quarter of a driver post unit, 12.5 uA
* the pair's gate sits at the mux high level, so its source copies the driver tail drain
.subckt bias_slice ibias replica_high vss
* 3 fins of rvt: a quarter of a post pair
Npair ibias replica_high replica_source vss nmos_rvt nfin=3
* 2 fins over 4 kohm: a quarter of a post tail
Ntail replica_source ibias replica_degen vss nmos_lvt nfin=2
Rdegen replica_degen vss {4k*rfac}
Cw_replica_source replica_source vss {cwire*cfac}
Cw_replica_degen replica_degen vss {cwire*cfac}
.ends bias_slice

.subckt bias ibias en vbn vdd vss

* replica of two post units in eight slices, each its own devices, so that the offset of any one
* device moves vbn by an eighth of what it would as a single replica
Xslice0 ibias replica_high vss bias_slice
Xslice1 ibias replica_high vss bias_slice
Xslice2 ibias replica_high vss bias_slice
Xslice3 ibias replica_high vss bias_slice
Xslice4 ibias replica_high vss bias_slice
Xslice5 ibias replica_high vss bias_slice
Xslice6 ibias replica_high vss bias_slice
Xslice7 ibias replica_high vss bias_slice

* mux high level
* the mux sits 60 mV under vdd, about 8.6% of it at every corner
* 3 kohm over 32 kohm: 20 uA divider
Rtop vdd replica_high {3k*rfac}
Rbottom replica_high vss {32k*rfac}
Cw_replica_high replica_high vss {cwire*cfac}

* enable
* the replica keeps sinking the bench current while disabled, so ibias never floats up.
* minimum size inverter
Nenable_p enb en vdd vdd pmos_lvt nfin=1
Nenable_n enb en vss vss nmos_lvt nfin=1
* pass and pull-down, minimum size: no dc current
Npass_n ibias en vbn vss nmos_lvt nfin=1
Npass_p ibias enb vbn vdd pmos_lvt nfin=1
Noff vbn enb vss vss nmos_lvt nfin=1
* 90 fF: the CML tails hang on their own references, so vbn needs its own charge to hold against the
* driver tail gates' kicks behind the one-fin pass gates
Cvbn vbn vss {90f*cfac}
Cw_enb enb vss {cwire*cfac}
Cw_vbn vbn vss {cwire*cfac}

.ends bias

* bias ibias en vbn vdd vss
.subckt bias ibias en vbn vdd vss

* replica of two post units
* the replica pair's gate sits at the mux high level, so its source copies the driver tail drain
* 24 fins of rvt: two post pairs
Npair ibias replica_high replica_source vss nmos_rvt nfin=24
* 16 fins over 500 ohm: two post tails
Ntail replica_source ibias replica_degen vss nmos_lvt nfin=16
Rdegen replica_degen vss {500*rfac}
Cw_replica_source replica_source vss {cwire*cfac}
Cw_replica_degen replica_degen vss {cwire*cfac}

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
Cw_enb enb vss {cwire*cfac}
Cw_vbn vbn vss {cwire*cfac}

.ends bias

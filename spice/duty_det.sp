* duty_det txp txn swap short inp inn vdd vss
.subckt duty_det txp txn swap short inp inn vdd vss

* first pole
* 10k into 450f: 4.5 ns, the pad sees 0.01 fF and a 10k shunt at 8 GHz
Rpole_p txp pole_p {10k*rfac}
Rpole_n txn pole_n {10k*rfac}
Cpole_p pole_p vss {450f*cfac}
Cpole_n pole_n vss {450f*cfac}
Cw_pole_p pole_p vss {cwire*cfac}
Cw_pole_n pole_n vss {cwire*cfac}

* control complements
* 1 fin: drives two gates, static
Nswap_bp swap_b swap vdd vdd pmos_lvt nfin=1
* 1 fin: drives two gates, static
Nswap_bn swap_b swap vss vss nmos_lvt nfin=1
* 1 fin: drives two gates, static
Nshort_bp short_b short vdd vdd pmos_lvt nfin=1
* 1 fin: drives two gates, static
Nshort_bn short_b short vss vss nmos_lvt nfin=1
Cw_swap_b swap_b vss {cwire*cfac}
Cw_short_b short_b vss {cwire*cfac}

* swap gates
* 2 fins: a few k in series with 35k
Nstraight_pn cross_p swap_b pole_p vss nmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nstraight_pp cross_p swap pole_p vdd pmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nstraight_nn cross_n swap_b pole_n vss nmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nstraight_np cross_n swap pole_n vdd pmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nswapped_pn cross_p swap pole_n vss nmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nswapped_pp cross_p swap_b pole_n vdd pmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nswapped_nn cross_n swap pole_p vss nmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nswapped_np cross_n swap_b pole_p vdd pmos_lvt nfin=2
Cw_cross_p cross_p vss {cwire*cfac}
Cw_cross_n cross_n vss {cwire*cfac}

* short gates
* 2 fins: a few k in series with 35k
Nopen_n tied_n short_b cross_n vss nmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Nopen_p tied_n short cross_n vdd pmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Ntied_n tied_n short cross_p vss nmos_lvt nfin=2
* 2 fins: a few k in series with 35k
Ntied_p tied_n short_b cross_p vdd pmos_lvt nfin=2
Cw_tied_n tied_n vss {cwire*cfac}

* second pole
* 100f at the comparator input takes its kickback, and 35k with the gates makes 3.5 ns
Rfilter_p cross_p inp {35k*rfac}
Rfilter_n tied_n inn {35k*rfac}
Cfilter_p inp vss {100f*cfac}
Cfilter_n inn vss {100f*cfac}
Cw_inp inp vss {cwire*cfac}
Cw_inn inn vss {cwire*cfac}
.ends duty_det

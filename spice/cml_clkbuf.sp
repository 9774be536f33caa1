* cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss

* loads
* 380 ohm: 0.5 V swing at 1.3 mA, low level 0.2 V to shut the mux select pairs
Rp vdd clkp {380*rfac}
* 380 ohm: matches Rp
Rn vdd clkn {380*rfac}

* switching pair
* 64 fins: full-swing gate, steers 1.3 mA with a small drop
N1 clkn ck8 tail vss nmos_slvt nfin=64
* 64 fins: matches N1
N2 clkp ck8b tail vss nmos_slvt nfin=64

* tail
* 100 fins: 50 units, 1.3 mA at 0.1 V drain
Ntail tail vbn vss vss nmos_lvt nfin=100

Cw_clkp clkp vss {cwire*cfac}
Cw_clkn clkn vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
.ends cml_clkbuf

* cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss

* loads
* 170 ohm: 0.42 V swing at 2.5 mA, enough to shut the mux select pairs
Rp vdd clkp {170*rfac}
* 170 ohm: matches Rp
Rn vdd clkn {170*rfac}

* switching pair
* 128 fins: full-swing gate, steers 2.5 mA with a small drop
N1 clkn ck8 tail vss nmos_slvt nfin=128
* 128 fins: matches N1
N2 clkp ck8b tail vss nmos_slvt nfin=128

* tail
* 400 fins over 20 ohm: 50 driver post tails, 2.5 mA
Ntail tail vbn degen vss nmos_lvt nfin=400
Rdegen degen vss {20*rfac}

Cw_clkp clkp vss {cwire*cfac}
Cw_clkn clkn vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
Cw_degen degen vss {cwire*cfac}
.ends cml_clkbuf

* cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss

* loads
* 95 ohm: the whole tail current crosses it, so both output levels sit 0.13 V under vdd
Rshift vdd load {95*rfac}
* 300 ohm: 0.37 V swing at 1.3 mA, 20 ps rise into 30 fF
Rp load outp {300*rfac}
* 300 ohm: matches Rp
Rn load outn {300*rfac}

* data pairs
* 96 fins: full-swing gate, 80 mV drop at 1.3 mA, drain load kept small
Nh outn h source_h vss nmos_slvt nfin=96
* 96 fins: matches Nh
Nhb outp hb source_h vss nmos_slvt nfin=96
* 96 fins: matches Nh
Nl outn l source_l vss nmos_slvt nfin=96
* 96 fins: matches Nh
Nlb outp lb source_l vss nmos_slvt nfin=96

* select pair
* 144 fins: 50 mV drop at 1.3 mA, lvt keeps the off side shut with its gate at 0.2 V
Nsh source_h clkp tail vss nmos_lvt nfin=144
* 144 fins: matches Nsh
Nsl source_l clkn tail vss nmos_lvt nfin=144

* tail
* 136 fins: 68 units in triode at 0.07 V, so the stack headroom rather than vbn sets the 1.3 mA
Ntail tail vbn vss vss nmos_lvt nfin=136

Cw_load load vss {cwire*cfac}
Cw_outp outp vss {cwire*cfac}
Cw_outn outn vss {cwire*cfac}
Cw_source_h source_h vss {cwire*cfac}
Cw_source_l source_l vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
.ends cml_mux

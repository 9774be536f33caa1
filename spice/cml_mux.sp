* cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss

* loads
* 30 ohm: the whole tail current crosses it, so both levels sit 60 mV under vdd
Rshift vdd load {30*rfac}
* 175 ohm: 0.35 V swing at 2 mA, 14 ps into the main pairs of the driver
Rp load outp {175*rfac}
* 175 ohm: matches Rp
Rn load outn {175*rfac}

* data pairs
* 192 fins: full-swing gate, about 70 mV drop at 2 mA at ss, kept small because ser8to2 drives it
Nh outn h source_h vss nmos_slvt nfin=192
* 192 fins: matches Nh
Nhb outp hb source_h vss nmos_slvt nfin=192
* 192 fins: matches Nh
Nl outn l source_l vss nmos_slvt nfin=192
* 192 fins: matches Nh
Nlb outp lb source_l vss nmos_slvt nfin=192

* select pair
* 288 fins: about 40 mV drop at 2 mA, lvt keeps the off side shut at the clock low level
Nsh source_h clkp tail vss nmos_lvt nfin=288
* 288 fins: matches Nsh
Nsl source_l clkn tail vss nmos_lvt nfin=288

* tail
* 320 fins over 25 ohm: 40 driver post tails, 2 mA
Ntail tail vbn degen vss nmos_lvt nfin=320
Rdegen degen vss {25*rfac}

Cw_load load vss {cwire*cfac}
Cw_outp outp vss {cwire*cfac}
Cw_outn outn vss {cwire*cfac}
Cw_source_h source_h vss {cwire*cfac}
Cw_source_l source_l vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
Cw_degen degen vss {cwire*cfac}
.ends cml_mux

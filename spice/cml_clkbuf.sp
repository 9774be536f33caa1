* cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss

* loads
* 175 ohm: 0.35 V swing at 2 mA, enough to shut the mux select pairs, with the clock buffer's tail
* still saturated at ss
Rp vdd clkp {175*rfac}
* 175 ohm: matches Rp
Rn vdd clkn {175*rfac}

* switching pair
* 128 fins: full-swing gate, steers 2 mA with about 0.1 V drop at tt, a light load on ck8
N1 clkn ck8 tail vss nmos_slvt nfin=128
* 128 fins: matches N1
N2 clkp ck8b tail vss nmos_slvt nfin=128

* tail, ten copies of the reference
* 15 fins a unit at 0.8 uA a fin with no degeneration: VDSAT near 0.1 V at ss; 160 units, so that
* the tail's own mismatch moves the swing by a third of a single 60-fin unit's
Ntail tail tail_gate vss vss nmos_lvt nfin=15 m=160

* reference, four driver post tails mirrored onto the tail's own density, every line in units so
* that the stage's current keeps its mismatch near 2%
* 1 fin over 8 kohm, 32 units: each half a bias replica slice's tail, 200 uA in all
Nref ref_drain vbn ref_degen vss nmos_lvt nfin=1 m=32
Rref ref_degen vss {8k*rfac} m=32
* 1 fin over 8 kohm, 64 units: the former 4 by 4 fins at the same density, about 0.36 V of diode
* at ss, so the copy stays saturated
Nref_p ref_drain ref_drain ref_top vdd pmos_lvt nfin=1 m=64
Rref_p vdd ref_top {8k*rfac} m=64
* 1 fin over 8 kohm, 64 units: matches Nref_p
Nmirror_p tail_gate ref_drain mirror_top vdd pmos_lvt nfin=1 m=64
Rmirror_p vdd mirror_top {8k*rfac} m=64
* 1 fin, 240 units: a tenth of the tail at its density, diode connected
Ndiode tail_gate tail_gate vss vss nmos_lvt nfin=1 m=240
* 50 fF: holds the tail gate against the kick of the tail node through the tail's overlap
Ctail_gate tail_gate vss {50f*cfac}

Cw_clkp clkp vss {cwire*cfac}
Cw_clkn clkn vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
Cw_tail_gate tail_gate vss {cwire*cfac}
Cw_ref_drain ref_drain vss {cwire*cfac}
Cw_ref_degen ref_degen vss {cwire*cfac}
Cw_ref_top ref_top vss {cwire*cfac}
Cw_mirror_top mirror_top vss {cwire*cfac}
.ends cml_clkbuf

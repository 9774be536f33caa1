* cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss

* loads
* 27 ohm: the whole tail current crosses it, so at ss both levels sit 57 mV under vdd, the replica's 8.6%
Rshift vdd load {27*rfac}
* 175 ohm: 0.35 V swing at 2 mA, 0.32 V at the low resistor corner with the kicks of unselected data
Rp load outp {175*rfac}
* 175 ohm: matches Rp
Rn load outn {175*rfac}

* data pairs
* 256 fins: full-swing gate, the drop at 2 mA kept small for the tail's headroom at ss, and the gate
* no heavier, since ser8to2 drives it and its stream delay eats the select margin
Nh outn h source_h vss nmos_slvt nfin=256
* 256 fins: matches Nh
Nhb outp hb source_h vss nmos_slvt nfin=256
* 256 fins: matches Nh
Nl outn l source_l vss nmos_slvt nfin=256
* 256 fins: matches Nh
Nlb outp lb source_l vss nmos_slvt nfin=256

* select pair
* 288 fins of lvt: a larger or slower select pair makes the pad's even/odd mismatch follow the
* ck8 duty, which the model's trim table does not hold
Nsh source_h clkp tail vss nmos_lvt nfin=288
* 288 fins: matches Nsh
Nsl source_l clkn tail vss nmos_lvt nfin=288

* tail, ten copies of the reference
* 15 fins a unit at 0.28 uA a fin with no degeneration: VDSAT near 87 mV at ss, where a copy of
* the driver's tail would need 0.21 V under the two switches; 480 units, since the tail follows the
* outputs' low level through the switches and loses 4 mV of headroom for each 1% of current
Ntail tail tail_gate vss vss nmos_lvt nfin=15 m=480

* reference, four driver post tails mirrored onto the tail's own density, every line in units so
* that the stage's current keeps its mismatch near 2%
* 1 fin over 8 kohm, 32 units: each half a bias replica slice's tail, 200 uA in all
Nref ref_drain vbn ref_degen vss nmos_lvt nfin=1 m=32
Rref ref_degen vss {8k*rfac} m=32
* 1 fin over 8 kohm, 64 units: the clock buffer's density, about 0.36 V of diode at ss, so the
* copy stays saturated
Nref_p ref_drain ref_drain ref_top vdd pmos_lvt nfin=1 m=64
Rref_p vdd ref_top {8k*rfac} m=64
* 1 fin over 8 kohm, 64 units: matches Nref_p
Nmirror_p tail_gate ref_drain mirror_top vdd pmos_lvt nfin=1 m=64
Rmirror_p vdd mirror_top {8k*rfac} m=64
* 1 fin, 756 units: the tail near its density, diode connected, so that the tail carries 1.96 mA
* at ss, the former mirror's current, and keeps 4 mV of headroom for each 1% of current held back
Ndiode tail_gate tail_gate vss vss nmos_lvt nfin=1 m=756
* 150 fF: holds the tail gate against the kick of the tail node through the tail's overlap, three
* times the clock buffer's for three times its tail fins
Ctail_gate tail_gate vss {150f*cfac}

Cw_load load vss {cwire*cfac}
Cw_outp outp vss {cwire*cfac}
Cw_outn outn vss {cwire*cfac}
Cw_source_h source_h vss {cwire*cfac}
Cw_source_l source_l vss {cwire*cfac}
Cw_tail tail vss {cwire*cfac}
Cw_tail_gate tail_gate vss {cwire*cfac}
Cw_ref_drain ref_drain vss {cwire*cfac}
Cw_ref_degen ref_degen vss {cwire*cfac}
Cw_ref_top ref_top vss {cwire*cfac}
Cw_mirror_top mirror_top vss {cwire*cfac}
.ends cml_mux

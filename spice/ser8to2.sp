* ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss

* Each cell carries the wire load of the nets that it drives, its output included, so every
* net of the block is loaded exactly once.

* inverting latch, open while on is high
.subckt ser8to2_latch d q on onb vdd vss
* 2 fins: pass gate into a fanout of about two
Npass_n d on x vss nmos_lvt nfin=2
Npass_p d onb x vdd pmos_lvt nfin=2
* 2 fins: drives the next latch and one buffer or mux input
Ndrive_n q x vss vss nmos_lvt nfin=2
Ndrive_p q x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin pass gate
Nkeep_clock_n x onb keep_low vss nmos_lvt nfin=1
Nkeep_data_n keep_low q vss vss nmos_lvt nfin=1
Nkeep_clock_p x on keep_high vdd pmos_lvt nfin=1
Nkeep_data_p keep_high q vdd vdd pmos_lvt nfin=1
Cw_x x vss {cwire*cfac}
Cw_keep_low keep_low vss {cwire*cfac}
Cw_keep_high keep_high vss {cwire*cfac}
Cw_q q vss {cwire*cfac}
.ends ser8to2_latch

* flop, takes d on the rising edge of ck
.subckt ser8to2_flop d q ck ckb vdd vss
Xmaster d master ckb ck vdd vss ser8to2_latch
Xslave master q ck ckb vdd vss ser8to2_latch
.ends ser8to2_flop

* inverting 2:1 mux, y is the inverse of a while sel is high and of b while sel is low
.subckt ser8to2_mux a b sel selb y vdd vss
* 2 fins: pass gates into one inverter
Na_n a sel z vss nmos_lvt nfin=2
Na_p a selb z vdd pmos_lvt nfin=2
Nb_n b selb z vss nmos_lvt nfin=2
Nb_p b sel z vdd pmos_lvt nfin=2
* 2 fins: fanout of two latches
Ny_n y z vss vss nmos_lvt nfin=2
Ny_p y z vdd vdd pmos_lvt nfin=2
Cw_z z vss {cwire*cfac}
Cw_y y vss {cwire*cfac}
.ends ser8to2_mux

* output buffer into one cml_mux data gate, two stages so that little of the stream's delay
* follows the wire load
.subckt ser8to2_buffer a y vdd vss
* 2 fins: light load on the chain latch, fanout of about four into the output stage
Ndrive_n drive a vss vss nmos_lvt nfin=2
Ndrive_p drive a vdd vdd pmos_lvt nfin=2
* 9 fins: wider than the pmos, since the data gate takes twice the charge per volt above half supply
Nout_n y drive vss vss nmos_lvt nfin=9
* 6 fins: fanout of about thirteen into the 7 fF of a 192-fin data gate, sized with the nmos to
* centre the streams in their half of ck8
Nout_p y drive vdd vdd pmos_lvt nfin=6
Cw_drive drive vss {cwire*cfac}
Cw_y y vss {cwire*cfac}
.ends ser8to2_buffer

.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss

* capture on ck2 rising
Xcapture0 d0 word0 ck2 ck2b vdd vss ser8to2_flop
Xcapture1 d1 word1 ck2 ck2b vdd vss ser8to2_flop
Xcapture2 d2 word2 ck2 ck2b vdd vss ser8to2_flop
Xcapture3 d3 word3 ck2 ck2b vdd vss ser8to2_flop
Xcapture4 d4 word4 ck2 ck2b vdd vss ser8to2_flop
Xcapture5 d5 word5 ck2 ck2b vdd vss ser8to2_flop
Xcapture6 d6 word6 ck2 ck2b vdd vss ser8to2_flop
Xcapture7 d7 word7 ck2 ck2b vdd vss ser8to2_flop

* first bit of each pair
* 2 fins: one mux input
Nfirst0_n first0 word0 vss vss nmos_lvt nfin=2
Nfirst0_p first0 word0 vdd vdd pmos_lvt nfin=2
* 2 fins: one mux input
Nfirst1_n first1 word1 vss vss nmos_lvt nfin=2
Nfirst1_p first1 word1 vdd vdd pmos_lvt nfin=2
* 2 fins: one mux input
Nfirst2_n first2 word2 vss vss nmos_lvt nfin=2
Nfirst2_p first2 word2 vdd vdd pmos_lvt nfin=2
* 2 fins: one mux input
Nfirst3_n first3 word3 vss vss nmos_lvt nfin=2
Nfirst3_p first3 word3 vdd vdd pmos_lvt nfin=2
Cw_first0 first0 vss {cwire*cfac}
Cw_first1 first1 vss {cwire*cfac}
Cw_first2 first2 vss {cwire*cfac}
Cw_first3 first3 vss {cwire*cfac}

* second bit of each pair, held through the low half of ck2
Xsecond4 word4 second4 ck2b ck2 vdd vss ser8to2_latch
Xsecond5 word5 second5 ck2b ck2 vdd vss ser8to2_latch
Xsecond6 word6 second6 ck2b ck2 vdd vss ser8to2_latch
Xsecond7 word7 second7 ck2b ck2 vdd vss ser8to2_latch

* 8:4 on ck2, first bit of each pair while ck2 is low
Xeven0 second4 first0 ck2 ck2b even0 vdd vss ser8to2_mux
Xeven1 second6 first2 ck2 ck2b even1 vdd vss ser8to2_mux
Xodd0 second5 first1 ck2 ck2b odd0 vdd vss ser8to2_mux
Xodd1 second7 first3 ck2 ck2b odd1 vdd vss ser8to2_mux

* retime on ck4 falling, mid-way between ck2 edges
Xretime_even0 even0 even0_reg ck4b ck4 vdd vss ser8to2_flop
Xretime_even1 even1 even1_reg ck4b ck4 vdd vss ser8to2_flop
Xretime_odd0 odd0 odd0_reg ck4b ck4 vdd vss ser8to2_flop
Xretime_odd1 odd1 odd1_reg ck4b ck4 vdd vss ser8to2_flop

* first bit of each ck4 pair
* 2 fins: one mux input
Neven0_first_n even0_first even0_reg vss vss nmos_lvt nfin=2
Neven0_first_p even0_first even0_reg vdd vdd pmos_lvt nfin=2
* 2 fins: one mux input
Nodd0_first_n odd0_first odd0_reg vss vss nmos_lvt nfin=2
Nodd0_first_p odd0_first odd0_reg vdd vdd pmos_lvt nfin=2
Cw_even0_first even0_first vss {cwire*cfac}
Cw_odd0_first odd0_first vss {cwire*cfac}

* second bit of each ck4 pair, held through the high half of ck4
Xeven1_second even1_reg even1_second ck4 ck4b vdd vss ser8to2_latch
Xodd1_second odd1_reg odd1_second ck4 ck4b vdd vss ser8to2_latch

* 4:2 on ck4, even0 and odd0 while ck4 is high
Xeven even0_first even1_second ck4 ck4b even vdd vss ser8to2_mux
Xodd odd0_first odd1_second ck4 ck4b odd vdd vss ser8to2_mux

* complements for the bar chains
* 2 fins: one latch input
Nevenb_n evenb even vss vss nmos_lvt nfin=2
Nevenb_p evenb even vdd vdd pmos_lvt nfin=2
* 2 fins: one latch input
Noddb_n oddb odd vss vss nmos_lvt nfin=2
Noddb_p oddb odd vdd vdd pmos_lvt nfin=2
Cw_evenb evenb vss {cwire*cfac}
Cw_oddb oddb vss {cwire*cfac}

* ck8 chains, latches open on alternate halves, pre then main then post
* The buffers set the streams' place in their half of ck8, so resizing them moves every select
* margin. A third, inverting stage fed from the opposite chain spread the margins too far over
* the corners and wire loads.

* even chain
Xeven_true0 even even_true0 ck8b ck8 vdd vss ser8to2_latch
Xeven_true1 even_true0 even_true1 ck8 ck8b vdd vss ser8to2_latch
Xeven_true2 even_true1 even_true2 ck8b ck8 vdd vss ser8to2_latch
Xeven_true3 even_true2 even_true3 ck8 ck8b vdd vss ser8to2_latch
Xpre_l even_true1 pre_l vdd vss ser8to2_buffer
Xmain_hb even_true2 main_hb vdd vss ser8to2_buffer
Xpost_l even_true3 post_l vdd vss ser8to2_buffer

Xeven_bar0 evenb even_bar0 ck8b ck8 vdd vss ser8to2_latch
Xeven_bar1 even_bar0 even_bar1 ck8 ck8b vdd vss ser8to2_latch
Xeven_bar2 even_bar1 even_bar2 ck8b ck8 vdd vss ser8to2_latch
Xeven_bar3 even_bar2 even_bar3 ck8 ck8b vdd vss ser8to2_latch
Xpre_lb even_bar1 pre_lb vdd vss ser8to2_buffer
Xmain_h even_bar2 main_h vdd vss ser8to2_buffer
Xpost_lb even_bar3 post_lb vdd vss ser8to2_buffer

* odd chain, one latch longer to put O[k] beside E[k+1]
Xodd_true0 odd odd_true0 ck8b ck8 vdd vss ser8to2_latch
Xodd_true1 odd_true0 odd_true1 ck8 ck8b vdd vss ser8to2_latch
Xodd_true2 odd_true1 odd_true2 ck8b ck8 vdd vss ser8to2_latch
Xodd_true3 odd_true2 odd_true3 ck8 ck8b vdd vss ser8to2_latch
Xodd_true4 odd_true3 odd_true4 ck8b ck8 vdd vss ser8to2_latch
Xpre_hb odd_true2 pre_hb vdd vss ser8to2_buffer
Xmain_l odd_true3 main_l vdd vss ser8to2_buffer
Xpost_hb odd_true4 post_hb vdd vss ser8to2_buffer

Xodd_bar0 oddb odd_bar0 ck8b ck8 vdd vss ser8to2_latch
Xodd_bar1 odd_bar0 odd_bar1 ck8 ck8b vdd vss ser8to2_latch
Xodd_bar2 odd_bar1 odd_bar2 ck8b ck8 vdd vss ser8to2_latch
Xodd_bar3 odd_bar2 odd_bar3 ck8 ck8b vdd vss ser8to2_latch
Xodd_bar4 odd_bar3 odd_bar4 ck8b ck8 vdd vss ser8to2_latch
Xpre_h odd_bar2 pre_h vdd vss ser8to2_buffer
Xmain_lb odd_bar3 main_lb vdd vss ser8to2_buffer
Xpost_h odd_bar4 post_h vdd vss ser8to2_buffer
.ends ser8to2

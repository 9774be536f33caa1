* ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss
.subckt ser8to2 d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss

* capture on ck2 rising
* capture flop d0
* 2 fins: minimum, fanout of about two
Nmaster0_tn d0 ck2b master0_x vss nmos_lvt nfin=2
Nmaster0_tp d0 ck2 master0_x vdd pmos_lvt nfin=2
Nmaster0_in master0 master0_x vss vss nmos_lvt nfin=2
Nmaster0_ip master0 master0_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster0_kn master0_x ck2 master0_n vss nmos_lvt nfin=1
Nmaster0_kns master0_n master0 vss vss nmos_lvt nfin=1
Nmaster0_kp master0_x ck2b master0_p vdd pmos_lvt nfin=1
Nmaster0_kps master0_p master0 vdd vdd pmos_lvt nfin=1
* slave d0
* 2 fins: minimum, fanout of about two
Nslave0_tn master0 ck2 slave0_x vss nmos_lvt nfin=2
Nslave0_tp master0 ck2b slave0_x vdd pmos_lvt nfin=2
Nslave0_in word0 slave0_x vss vss nmos_lvt nfin=2
Nslave0_ip word0 slave0_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave0_kn slave0_x ck2b slave0_n vss nmos_lvt nfin=1
Nslave0_kns slave0_n word0 vss vss nmos_lvt nfin=1
Nslave0_kp slave0_x ck2 slave0_p vdd pmos_lvt nfin=1
Nslave0_kps slave0_p word0 vdd vdd pmos_lvt nfin=1

* capture flop d1
* 2 fins: minimum, fanout of about two
Nmaster1_tn d1 ck2b master1_x vss nmos_lvt nfin=2
Nmaster1_tp d1 ck2 master1_x vdd pmos_lvt nfin=2
Nmaster1_in master1 master1_x vss vss nmos_lvt nfin=2
Nmaster1_ip master1 master1_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster1_kn master1_x ck2 master1_n vss nmos_lvt nfin=1
Nmaster1_kns master1_n master1 vss vss nmos_lvt nfin=1
Nmaster1_kp master1_x ck2b master1_p vdd pmos_lvt nfin=1
Nmaster1_kps master1_p master1 vdd vdd pmos_lvt nfin=1
* slave d1
* 2 fins: minimum, fanout of about two
Nslave1_tn master1 ck2 slave1_x vss nmos_lvt nfin=2
Nslave1_tp master1 ck2b slave1_x vdd pmos_lvt nfin=2
Nslave1_in word1 slave1_x vss vss nmos_lvt nfin=2
Nslave1_ip word1 slave1_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave1_kn slave1_x ck2b slave1_n vss nmos_lvt nfin=1
Nslave1_kns slave1_n word1 vss vss nmos_lvt nfin=1
Nslave1_kp slave1_x ck2 slave1_p vdd pmos_lvt nfin=1
Nslave1_kps slave1_p word1 vdd vdd pmos_lvt nfin=1

* capture flop d2
* 2 fins: minimum, fanout of about two
Nmaster2_tn d2 ck2b master2_x vss nmos_lvt nfin=2
Nmaster2_tp d2 ck2 master2_x vdd pmos_lvt nfin=2
Nmaster2_in master2 master2_x vss vss nmos_lvt nfin=2
Nmaster2_ip master2 master2_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster2_kn master2_x ck2 master2_n vss nmos_lvt nfin=1
Nmaster2_kns master2_n master2 vss vss nmos_lvt nfin=1
Nmaster2_kp master2_x ck2b master2_p vdd pmos_lvt nfin=1
Nmaster2_kps master2_p master2 vdd vdd pmos_lvt nfin=1
* slave d2
* 2 fins: minimum, fanout of about two
Nslave2_tn master2 ck2 slave2_x vss nmos_lvt nfin=2
Nslave2_tp master2 ck2b slave2_x vdd pmos_lvt nfin=2
Nslave2_in word2 slave2_x vss vss nmos_lvt nfin=2
Nslave2_ip word2 slave2_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave2_kn slave2_x ck2b slave2_n vss nmos_lvt nfin=1
Nslave2_kns slave2_n word2 vss vss nmos_lvt nfin=1
Nslave2_kp slave2_x ck2 slave2_p vdd pmos_lvt nfin=1
Nslave2_kps slave2_p word2 vdd vdd pmos_lvt nfin=1

* capture flop d3
* 2 fins: minimum, fanout of about two
Nmaster3_tn d3 ck2b master3_x vss nmos_lvt nfin=2
Nmaster3_tp d3 ck2 master3_x vdd pmos_lvt nfin=2
Nmaster3_in master3 master3_x vss vss nmos_lvt nfin=2
Nmaster3_ip master3 master3_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster3_kn master3_x ck2 master3_n vss nmos_lvt nfin=1
Nmaster3_kns master3_n master3 vss vss nmos_lvt nfin=1
Nmaster3_kp master3_x ck2b master3_p vdd pmos_lvt nfin=1
Nmaster3_kps master3_p master3 vdd vdd pmos_lvt nfin=1
* slave d3
* 2 fins: minimum, fanout of about two
Nslave3_tn master3 ck2 slave3_x vss nmos_lvt nfin=2
Nslave3_tp master3 ck2b slave3_x vdd pmos_lvt nfin=2
Nslave3_in word3 slave3_x vss vss nmos_lvt nfin=2
Nslave3_ip word3 slave3_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave3_kn slave3_x ck2b slave3_n vss nmos_lvt nfin=1
Nslave3_kns slave3_n word3 vss vss nmos_lvt nfin=1
Nslave3_kp slave3_x ck2 slave3_p vdd pmos_lvt nfin=1
Nslave3_kps slave3_p word3 vdd vdd pmos_lvt nfin=1

* capture flop d4
* 2 fins: minimum, fanout of about two
Nmaster4_tn d4 ck2b master4_x vss nmos_lvt nfin=2
Nmaster4_tp d4 ck2 master4_x vdd pmos_lvt nfin=2
Nmaster4_in master4 master4_x vss vss nmos_lvt nfin=2
Nmaster4_ip master4 master4_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster4_kn master4_x ck2 master4_n vss nmos_lvt nfin=1
Nmaster4_kns master4_n master4 vss vss nmos_lvt nfin=1
Nmaster4_kp master4_x ck2b master4_p vdd pmos_lvt nfin=1
Nmaster4_kps master4_p master4 vdd vdd pmos_lvt nfin=1
* slave d4
* 2 fins: minimum, fanout of about two
Nslave4_tn master4 ck2 slave4_x vss nmos_lvt nfin=2
Nslave4_tp master4 ck2b slave4_x vdd pmos_lvt nfin=2
Nslave4_in word4 slave4_x vss vss nmos_lvt nfin=2
Nslave4_ip word4 slave4_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave4_kn slave4_x ck2b slave4_n vss nmos_lvt nfin=1
Nslave4_kns slave4_n word4 vss vss nmos_lvt nfin=1
Nslave4_kp slave4_x ck2 slave4_p vdd pmos_lvt nfin=1
Nslave4_kps slave4_p word4 vdd vdd pmos_lvt nfin=1

* capture flop d5
* 2 fins: minimum, fanout of about two
Nmaster5_tn d5 ck2b master5_x vss nmos_lvt nfin=2
Nmaster5_tp d5 ck2 master5_x vdd pmos_lvt nfin=2
Nmaster5_in master5 master5_x vss vss nmos_lvt nfin=2
Nmaster5_ip master5 master5_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster5_kn master5_x ck2 master5_n vss nmos_lvt nfin=1
Nmaster5_kns master5_n master5 vss vss nmos_lvt nfin=1
Nmaster5_kp master5_x ck2b master5_p vdd pmos_lvt nfin=1
Nmaster5_kps master5_p master5 vdd vdd pmos_lvt nfin=1
* slave d5
* 2 fins: minimum, fanout of about two
Nslave5_tn master5 ck2 slave5_x vss nmos_lvt nfin=2
Nslave5_tp master5 ck2b slave5_x vdd pmos_lvt nfin=2
Nslave5_in word5 slave5_x vss vss nmos_lvt nfin=2
Nslave5_ip word5 slave5_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave5_kn slave5_x ck2b slave5_n vss nmos_lvt nfin=1
Nslave5_kns slave5_n word5 vss vss nmos_lvt nfin=1
Nslave5_kp slave5_x ck2 slave5_p vdd pmos_lvt nfin=1
Nslave5_kps slave5_p word5 vdd vdd pmos_lvt nfin=1

* capture flop d6
* 2 fins: minimum, fanout of about two
Nmaster6_tn d6 ck2b master6_x vss nmos_lvt nfin=2
Nmaster6_tp d6 ck2 master6_x vdd pmos_lvt nfin=2
Nmaster6_in master6 master6_x vss vss nmos_lvt nfin=2
Nmaster6_ip master6 master6_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster6_kn master6_x ck2 master6_n vss nmos_lvt nfin=1
Nmaster6_kns master6_n master6 vss vss nmos_lvt nfin=1
Nmaster6_kp master6_x ck2b master6_p vdd pmos_lvt nfin=1
Nmaster6_kps master6_p master6 vdd vdd pmos_lvt nfin=1
* slave d6
* 2 fins: minimum, fanout of about two
Nslave6_tn master6 ck2 slave6_x vss nmos_lvt nfin=2
Nslave6_tp master6 ck2b slave6_x vdd pmos_lvt nfin=2
Nslave6_in word6 slave6_x vss vss nmos_lvt nfin=2
Nslave6_ip word6 slave6_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave6_kn slave6_x ck2b slave6_n vss nmos_lvt nfin=1
Nslave6_kns slave6_n word6 vss vss nmos_lvt nfin=1
Nslave6_kp slave6_x ck2 slave6_p vdd pmos_lvt nfin=1
Nslave6_kps slave6_p word6 vdd vdd pmos_lvt nfin=1

* capture flop d7
* 2 fins: minimum, fanout of about two
Nmaster7_tn d7 ck2b master7_x vss nmos_lvt nfin=2
Nmaster7_tp d7 ck2 master7_x vdd pmos_lvt nfin=2
Nmaster7_in master7 master7_x vss vss nmos_lvt nfin=2
Nmaster7_ip master7 master7_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nmaster7_kn master7_x ck2 master7_n vss nmos_lvt nfin=1
Nmaster7_kns master7_n master7 vss vss nmos_lvt nfin=1
Nmaster7_kp master7_x ck2b master7_p vdd pmos_lvt nfin=1
Nmaster7_kps master7_p master7 vdd vdd pmos_lvt nfin=1
* slave d7
* 2 fins: minimum, fanout of about two
Nslave7_tn master7 ck2 slave7_x vss nmos_lvt nfin=2
Nslave7_tp master7 ck2b slave7_x vdd pmos_lvt nfin=2
Nslave7_in word7 slave7_x vss vss nmos_lvt nfin=2
Nslave7_ip word7 slave7_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nslave7_kn slave7_x ck2b slave7_n vss nmos_lvt nfin=1
Nslave7_kns slave7_n word7 vss vss nmos_lvt nfin=1
Nslave7_kp slave7_x ck2 slave7_p vdd pmos_lvt nfin=1
Nslave7_kps slave7_p word7 vdd vdd pmos_lvt nfin=1

* 2 fins: minimum, one mux input
Nfirst0_n first0 word0 vss vss nmos_lvt nfin=2
Nfirst0_p first0 word0 vdd vdd pmos_lvt nfin=2

* 2 fins: minimum, one mux input
Nfirst1_n first1 word1 vss vss nmos_lvt nfin=2
Nfirst1_p first1 word1 vdd vdd pmos_lvt nfin=2

* 2 fins: minimum, one mux input
Nfirst2_n first2 word2 vss vss nmos_lvt nfin=2
Nfirst2_p first2 word2 vdd vdd pmos_lvt nfin=2

* 2 fins: minimum, one mux input
Nfirst3_n first3 word3 vss vss nmos_lvt nfin=2
Nfirst3_p first3 word3 vdd vdd pmos_lvt nfin=2

* second half of ck2, d4
* 2 fins: minimum, fanout of about two
Nsecond4_tn word4 ck2b second4_x vss nmos_lvt nfin=2
Nsecond4_tp word4 ck2 second4_x vdd pmos_lvt nfin=2
Nsecond4_in second4 second4_x vss vss nmos_lvt nfin=2
Nsecond4_ip second4 second4_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nsecond4_kn second4_x ck2 second4_n vss nmos_lvt nfin=1
Nsecond4_kns second4_n second4 vss vss nmos_lvt nfin=1
Nsecond4_kp second4_x ck2b second4_p vdd pmos_lvt nfin=1
Nsecond4_kps second4_p second4 vdd vdd pmos_lvt nfin=1

* second half of ck2, d5
* 2 fins: minimum, fanout of about two
Nsecond5_tn word5 ck2b second5_x vss nmos_lvt nfin=2
Nsecond5_tp word5 ck2 second5_x vdd pmos_lvt nfin=2
Nsecond5_in second5 second5_x vss vss nmos_lvt nfin=2
Nsecond5_ip second5 second5_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nsecond5_kn second5_x ck2 second5_n vss nmos_lvt nfin=1
Nsecond5_kns second5_n second5 vss vss nmos_lvt nfin=1
Nsecond5_kp second5_x ck2b second5_p vdd pmos_lvt nfin=1
Nsecond5_kps second5_p second5 vdd vdd pmos_lvt nfin=1

* second half of ck2, d6
* 2 fins: minimum, fanout of about two
Nsecond6_tn word6 ck2b second6_x vss nmos_lvt nfin=2
Nsecond6_tp word6 ck2 second6_x vdd pmos_lvt nfin=2
Nsecond6_in second6 second6_x vss vss nmos_lvt nfin=2
Nsecond6_ip second6 second6_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nsecond6_kn second6_x ck2 second6_n vss nmos_lvt nfin=1
Nsecond6_kns second6_n second6 vss vss nmos_lvt nfin=1
Nsecond6_kp second6_x ck2b second6_p vdd pmos_lvt nfin=1
Nsecond6_kps second6_p second6 vdd vdd pmos_lvt nfin=1

* second half of ck2, d7
* 2 fins: minimum, fanout of about two
Nsecond7_tn word7 ck2b second7_x vss nmos_lvt nfin=2
Nsecond7_tp word7 ck2 second7_x vdd pmos_lvt nfin=2
Nsecond7_in second7 second7_x vss vss nmos_lvt nfin=2
Nsecond7_ip second7 second7_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nsecond7_kn second7_x ck2 second7_n vss nmos_lvt nfin=1
Nsecond7_kns second7_n second7 vss vss nmos_lvt nfin=1
Nsecond7_kp second7_x ck2b second7_p vdd pmos_lvt nfin=1
Nsecond7_kps second7_p second7 vdd vdd pmos_lvt nfin=1

* 8:4 on ck2, first bit of each pair while ck2 is low
* mux d0 d4
* 2 fins: minimum, fanout of two
Neven0_an second4 ck2 even0_z vss nmos_lvt nfin=2
Neven0_ap second4 ck2b even0_z vdd pmos_lvt nfin=2
Neven0_bn first0 ck2b even0_z vss nmos_lvt nfin=2
Neven0_bp first0 ck2 even0_z vdd pmos_lvt nfin=2
Neven0_n even0 even0_z vss vss nmos_lvt nfin=2
Neven0_p even0 even0_z vdd vdd pmos_lvt nfin=2

* mux d2 d6
* 2 fins: minimum, fanout of two
Neven1_an second6 ck2 even1_z vss nmos_lvt nfin=2
Neven1_ap second6 ck2b even1_z vdd pmos_lvt nfin=2
Neven1_bn first2 ck2b even1_z vss nmos_lvt nfin=2
Neven1_bp first2 ck2 even1_z vdd pmos_lvt nfin=2
Neven1_n even1 even1_z vss vss nmos_lvt nfin=2
Neven1_p even1 even1_z vdd vdd pmos_lvt nfin=2

* mux d1 d5
* 2 fins: minimum, fanout of two
Nodd0_an second5 ck2 odd0_z vss nmos_lvt nfin=2
Nodd0_ap second5 ck2b odd0_z vdd pmos_lvt nfin=2
Nodd0_bn first1 ck2b odd0_z vss nmos_lvt nfin=2
Nodd0_bp first1 ck2 odd0_z vdd pmos_lvt nfin=2
Nodd0_n odd0 odd0_z vss vss nmos_lvt nfin=2
Nodd0_p odd0 odd0_z vdd vdd pmos_lvt nfin=2

* mux d3 d7
* 2 fins: minimum, fanout of two
Nodd1_an second7 ck2 odd1_z vss nmos_lvt nfin=2
Nodd1_ap second7 ck2b odd1_z vdd pmos_lvt nfin=2
Nodd1_bn first3 ck2b odd1_z vss nmos_lvt nfin=2
Nodd1_bp first3 ck2 odd1_z vdd pmos_lvt nfin=2
Nodd1_n odd1 odd1_z vss vss nmos_lvt nfin=2
Nodd1_p odd1 odd1_z vdd vdd pmos_lvt nfin=2

* retime on ck4 falling, mid-way between ck2 edges
* flop even0
* 2 fins: minimum, fanout of about two
Neven0_master_tn even0 ck4 even0_master_x vss nmos_lvt nfin=2
Neven0_master_tp even0 ck4b even0_master_x vdd pmos_lvt nfin=2
Neven0_master_in even0_master even0_master_x vss vss nmos_lvt nfin=2
Neven0_master_ip even0_master even0_master_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven0_master_kn even0_master_x ck4b even0_master_n vss nmos_lvt nfin=1
Neven0_master_kns even0_master_n even0_master vss vss nmos_lvt nfin=1
Neven0_master_kp even0_master_x ck4 even0_master_p vdd pmos_lvt nfin=1
Neven0_master_kps even0_master_p even0_master vdd vdd pmos_lvt nfin=1
* slave even0
* 2 fins: minimum, fanout of about two
Neven0_slave_tn even0_master ck4b even0_slave_x vss nmos_lvt nfin=2
Neven0_slave_tp even0_master ck4 even0_slave_x vdd pmos_lvt nfin=2
Neven0_slave_in even0_reg even0_slave_x vss vss nmos_lvt nfin=2
Neven0_slave_ip even0_reg even0_slave_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven0_slave_kn even0_slave_x ck4 even0_slave_n vss nmos_lvt nfin=1
Neven0_slave_kns even0_slave_n even0_reg vss vss nmos_lvt nfin=1
Neven0_slave_kp even0_slave_x ck4b even0_slave_p vdd pmos_lvt nfin=1
Neven0_slave_kps even0_slave_p even0_reg vdd vdd pmos_lvt nfin=1

* flop even1
* 2 fins: minimum, fanout of about two
Neven1_master_tn even1 ck4 even1_master_x vss nmos_lvt nfin=2
Neven1_master_tp even1 ck4b even1_master_x vdd pmos_lvt nfin=2
Neven1_master_in even1_master even1_master_x vss vss nmos_lvt nfin=2
Neven1_master_ip even1_master even1_master_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven1_master_kn even1_master_x ck4b even1_master_n vss nmos_lvt nfin=1
Neven1_master_kns even1_master_n even1_master vss vss nmos_lvt nfin=1
Neven1_master_kp even1_master_x ck4 even1_master_p vdd pmos_lvt nfin=1
Neven1_master_kps even1_master_p even1_master vdd vdd pmos_lvt nfin=1
* slave even1
* 2 fins: minimum, fanout of about two
Neven1_slave_tn even1_master ck4b even1_slave_x vss nmos_lvt nfin=2
Neven1_slave_tp even1_master ck4 even1_slave_x vdd pmos_lvt nfin=2
Neven1_slave_in even1_reg even1_slave_x vss vss nmos_lvt nfin=2
Neven1_slave_ip even1_reg even1_slave_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven1_slave_kn even1_slave_x ck4 even1_slave_n vss nmos_lvt nfin=1
Neven1_slave_kns even1_slave_n even1_reg vss vss nmos_lvt nfin=1
Neven1_slave_kp even1_slave_x ck4b even1_slave_p vdd pmos_lvt nfin=1
Neven1_slave_kps even1_slave_p even1_reg vdd vdd pmos_lvt nfin=1

* flop odd0
* 2 fins: minimum, fanout of about two
Nodd0_master_tn odd0 ck4 odd0_master_x vss nmos_lvt nfin=2
Nodd0_master_tp odd0 ck4b odd0_master_x vdd pmos_lvt nfin=2
Nodd0_master_in odd0_master odd0_master_x vss vss nmos_lvt nfin=2
Nodd0_master_ip odd0_master odd0_master_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd0_master_kn odd0_master_x ck4b odd0_master_n vss nmos_lvt nfin=1
Nodd0_master_kns odd0_master_n odd0_master vss vss nmos_lvt nfin=1
Nodd0_master_kp odd0_master_x ck4 odd0_master_p vdd pmos_lvt nfin=1
Nodd0_master_kps odd0_master_p odd0_master vdd vdd pmos_lvt nfin=1
* slave odd0
* 2 fins: minimum, fanout of about two
Nodd0_slave_tn odd0_master ck4b odd0_slave_x vss nmos_lvt nfin=2
Nodd0_slave_tp odd0_master ck4 odd0_slave_x vdd pmos_lvt nfin=2
Nodd0_slave_in odd0_reg odd0_slave_x vss vss nmos_lvt nfin=2
Nodd0_slave_ip odd0_reg odd0_slave_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd0_slave_kn odd0_slave_x ck4 odd0_slave_n vss nmos_lvt nfin=1
Nodd0_slave_kns odd0_slave_n odd0_reg vss vss nmos_lvt nfin=1
Nodd0_slave_kp odd0_slave_x ck4b odd0_slave_p vdd pmos_lvt nfin=1
Nodd0_slave_kps odd0_slave_p odd0_reg vdd vdd pmos_lvt nfin=1

* flop odd1
* 2 fins: minimum, fanout of about two
Nodd1_master_tn odd1 ck4 odd1_master_x vss nmos_lvt nfin=2
Nodd1_master_tp odd1 ck4b odd1_master_x vdd pmos_lvt nfin=2
Nodd1_master_in odd1_master odd1_master_x vss vss nmos_lvt nfin=2
Nodd1_master_ip odd1_master odd1_master_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd1_master_kn odd1_master_x ck4b odd1_master_n vss nmos_lvt nfin=1
Nodd1_master_kns odd1_master_n odd1_master vss vss nmos_lvt nfin=1
Nodd1_master_kp odd1_master_x ck4 odd1_master_p vdd pmos_lvt nfin=1
Nodd1_master_kps odd1_master_p odd1_master vdd vdd pmos_lvt nfin=1
* slave odd1
* 2 fins: minimum, fanout of about two
Nodd1_slave_tn odd1_master ck4b odd1_slave_x vss nmos_lvt nfin=2
Nodd1_slave_tp odd1_master ck4 odd1_slave_x vdd pmos_lvt nfin=2
Nodd1_slave_in odd1_reg odd1_slave_x vss vss nmos_lvt nfin=2
Nodd1_slave_ip odd1_reg odd1_slave_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd1_slave_kn odd1_slave_x ck4 odd1_slave_n vss nmos_lvt nfin=1
Nodd1_slave_kns odd1_slave_n odd1_reg vss vss nmos_lvt nfin=1
Nodd1_slave_kp odd1_slave_x ck4b odd1_slave_p vdd pmos_lvt nfin=1
Nodd1_slave_kps odd1_slave_p odd1_reg vdd vdd pmos_lvt nfin=1

* 2 fins: minimum, one mux input
Neven0_first_n even0_first even0_reg vss vss nmos_lvt nfin=2
Neven0_first_p even0_first even0_reg vdd vdd pmos_lvt nfin=2

* 2 fins: minimum, one mux input
Nodd0_first_n odd0_first odd0_reg vss vss nmos_lvt nfin=2
Nodd0_first_p odd0_first odd0_reg vdd vdd pmos_lvt nfin=2

* second half of ck4, even1
* 2 fins: minimum, fanout of about two
Neven1_second_tn even1_reg ck4 even1_second_x vss nmos_lvt nfin=2
Neven1_second_tp even1_reg ck4b even1_second_x vdd pmos_lvt nfin=2
Neven1_second_in even1_second even1_second_x vss vss nmos_lvt nfin=2
Neven1_second_ip even1_second even1_second_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven1_second_kn even1_second_x ck4b even1_second_n vss nmos_lvt nfin=1
Neven1_second_kns even1_second_n even1_second vss vss nmos_lvt nfin=1
Neven1_second_kp even1_second_x ck4 even1_second_p vdd pmos_lvt nfin=1
Neven1_second_kps even1_second_p even1_second vdd vdd pmos_lvt nfin=1

* second half of ck4, odd1
* 2 fins: minimum, fanout of about two
Nodd1_second_tn odd1_reg ck4 odd1_second_x vss nmos_lvt nfin=2
Nodd1_second_tp odd1_reg ck4b odd1_second_x vdd pmos_lvt nfin=2
Nodd1_second_in odd1_second odd1_second_x vss vss nmos_lvt nfin=2
Nodd1_second_ip odd1_second odd1_second_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd1_second_kn odd1_second_x ck4b odd1_second_n vss nmos_lvt nfin=1
Nodd1_second_kns odd1_second_n odd1_second vss vss nmos_lvt nfin=1
Nodd1_second_kp odd1_second_x ck4 odd1_second_p vdd pmos_lvt nfin=1
Nodd1_second_kps odd1_second_p odd1_second vdd vdd pmos_lvt nfin=1

* 4:2 on ck4, even0 and odd0 while ck4 is high
* mux even0 even1
* 2 fins: minimum, fanout of two
Neven_an even0_first ck4 even_z vss nmos_lvt nfin=2
Neven_ap even0_first ck4b even_z vdd pmos_lvt nfin=2
Neven_bn even1_second ck4b even_z vss nmos_lvt nfin=2
Neven_bp even1_second ck4 even_z vdd pmos_lvt nfin=2
Neven_n even even_z vss vss nmos_lvt nfin=2
Neven_p even even_z vdd vdd pmos_lvt nfin=2

* mux odd0 odd1
* 2 fins: minimum, fanout of two
Nodd_an odd0_first ck4 odd_z vss nmos_lvt nfin=2
Nodd_ap odd0_first ck4b odd_z vdd pmos_lvt nfin=2
Nodd_bn odd1_second ck4b odd_z vss nmos_lvt nfin=2
Nodd_bp odd1_second ck4 odd_z vdd pmos_lvt nfin=2
Nodd_n odd odd_z vss vss nmos_lvt nfin=2
Nodd_p odd odd_z vdd vdd pmos_lvt nfin=2

* 2 fins: minimum, one latch input
Nevenb_n evenb even vss vss nmos_lvt nfin=2
Nevenb_p evenb even vdd vdd pmos_lvt nfin=2
* 2 fins: minimum, one latch input
Noddb_n oddb odd vss vss nmos_lvt nfin=2
Noddb_p oddb odd vdd vdd pmos_lvt nfin=2

* ck8 chains
* The output buffers put ck8 to output at about 28 ps at tt, mid-way in the 15 to 47.5 ps
* window of each half, so resizing them moves every margin.

* even chain
* even_true latch 0, open while ck8 is low
* 2 fins: minimum, fanout of about two
Neven_true0_tn even ck8b even_true0_x vss nmos_lvt nfin=2
Neven_true0_tp even ck8 even_true0_x vdd pmos_lvt nfin=2
Neven_true0_in even_true0 even_true0_x vss vss nmos_lvt nfin=2
Neven_true0_ip even_true0 even_true0_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_true0_kn even_true0_x ck8 even_true0_n vss nmos_lvt nfin=1
Neven_true0_kns even_true0_n even_true0 vss vss nmos_lvt nfin=1
Neven_true0_kp even_true0_x ck8b even_true0_p vdd pmos_lvt nfin=1
Neven_true0_kps even_true0_p even_true0 vdd vdd pmos_lvt nfin=1

* even_true latch 1, open while ck8 is high
* 2 fins: minimum, fanout of about two
Neven_true1_tn even_true0 ck8 even_true1_x vss nmos_lvt nfin=2
Neven_true1_tp even_true0 ck8b even_true1_x vdd pmos_lvt nfin=2
Neven_true1_in even_true1 even_true1_x vss vss nmos_lvt nfin=2
Neven_true1_ip even_true1 even_true1_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_true1_kn even_true1_x ck8b even_true1_n vss nmos_lvt nfin=1
Neven_true1_kns even_true1_n even_true1 vss vss nmos_lvt nfin=1
Neven_true1_kp even_true1_x ck8 even_true1_p vdd pmos_lvt nfin=1
Neven_true1_kps even_true1_p even_true1 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Neven_true1_bn even_true1_buf even_true1 vss vss nmos_lvt nfin=2
Neven_true1_bp even_true1_buf even_true1 vdd vdd pmos_lvt nfin=2
Neven_true1_on pre_l even_true1_buf vss vss nmos_lvt nfin=4
Neven_true1_op pre_l even_true1_buf vdd vdd pmos_lvt nfin=4

* even_true latch 2, open while ck8 is low
* 2 fins: minimum, fanout of about two
Neven_true2_tn even_true1 ck8b even_true2_x vss nmos_lvt nfin=2
Neven_true2_tp even_true1 ck8 even_true2_x vdd pmos_lvt nfin=2
Neven_true2_in even_true2 even_true2_x vss vss nmos_lvt nfin=2
Neven_true2_ip even_true2 even_true2_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_true2_kn even_true2_x ck8 even_true2_n vss nmos_lvt nfin=1
Neven_true2_kns even_true2_n even_true2 vss vss nmos_lvt nfin=1
Neven_true2_kp even_true2_x ck8b even_true2_p vdd pmos_lvt nfin=1
Neven_true2_kps even_true2_p even_true2 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Neven_true2_bn even_true2_buf even_true2 vss vss nmos_lvt nfin=2
Neven_true2_bp even_true2_buf even_true2 vdd vdd pmos_lvt nfin=2
Neven_true2_on main_hb even_true2_buf vss vss nmos_lvt nfin=4
Neven_true2_op main_hb even_true2_buf vdd vdd pmos_lvt nfin=4

* even_true latch 3, open while ck8 is high
* 2 fins: minimum, fanout of about two
Neven_true3_tn even_true2 ck8 even_true3_x vss nmos_lvt nfin=2
Neven_true3_tp even_true2 ck8b even_true3_x vdd pmos_lvt nfin=2
Neven_true3_in even_true3 even_true3_x vss vss nmos_lvt nfin=2
Neven_true3_ip even_true3 even_true3_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_true3_kn even_true3_x ck8b even_true3_n vss nmos_lvt nfin=1
Neven_true3_kns even_true3_n even_true3 vss vss nmos_lvt nfin=1
Neven_true3_kp even_true3_x ck8 even_true3_p vdd pmos_lvt nfin=1
Neven_true3_kps even_true3_p even_true3 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Neven_true3_bn even_true3_buf even_true3 vss vss nmos_lvt nfin=2
Neven_true3_bp even_true3_buf even_true3 vdd vdd pmos_lvt nfin=2
Neven_true3_on post_l even_true3_buf vss vss nmos_lvt nfin=4
Neven_true3_op post_l even_true3_buf vdd vdd pmos_lvt nfin=4

* even_bar latch 0, open while ck8 is low
* 2 fins: minimum, fanout of about two
Neven_bar0_tn evenb ck8b even_bar0_x vss nmos_lvt nfin=2
Neven_bar0_tp evenb ck8 even_bar0_x vdd pmos_lvt nfin=2
Neven_bar0_in even_bar0 even_bar0_x vss vss nmos_lvt nfin=2
Neven_bar0_ip even_bar0 even_bar0_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_bar0_kn even_bar0_x ck8 even_bar0_n vss nmos_lvt nfin=1
Neven_bar0_kns even_bar0_n even_bar0 vss vss nmos_lvt nfin=1
Neven_bar0_kp even_bar0_x ck8b even_bar0_p vdd pmos_lvt nfin=1
Neven_bar0_kps even_bar0_p even_bar0 vdd vdd pmos_lvt nfin=1

* even_bar latch 1, open while ck8 is high
* 2 fins: minimum, fanout of about two
Neven_bar1_tn even_bar0 ck8 even_bar1_x vss nmos_lvt nfin=2
Neven_bar1_tp even_bar0 ck8b even_bar1_x vdd pmos_lvt nfin=2
Neven_bar1_in even_bar1 even_bar1_x vss vss nmos_lvt nfin=2
Neven_bar1_ip even_bar1 even_bar1_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_bar1_kn even_bar1_x ck8b even_bar1_n vss nmos_lvt nfin=1
Neven_bar1_kns even_bar1_n even_bar1 vss vss nmos_lvt nfin=1
Neven_bar1_kp even_bar1_x ck8 even_bar1_p vdd pmos_lvt nfin=1
Neven_bar1_kps even_bar1_p even_bar1 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Neven_bar1_bn even_bar1_buf even_bar1 vss vss nmos_lvt nfin=2
Neven_bar1_bp even_bar1_buf even_bar1 vdd vdd pmos_lvt nfin=2
Neven_bar1_on pre_lb even_bar1_buf vss vss nmos_lvt nfin=4
Neven_bar1_op pre_lb even_bar1_buf vdd vdd pmos_lvt nfin=4

* even_bar latch 2, open while ck8 is low
* 2 fins: minimum, fanout of about two
Neven_bar2_tn even_bar1 ck8b even_bar2_x vss nmos_lvt nfin=2
Neven_bar2_tp even_bar1 ck8 even_bar2_x vdd pmos_lvt nfin=2
Neven_bar2_in even_bar2 even_bar2_x vss vss nmos_lvt nfin=2
Neven_bar2_ip even_bar2 even_bar2_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_bar2_kn even_bar2_x ck8 even_bar2_n vss nmos_lvt nfin=1
Neven_bar2_kns even_bar2_n even_bar2 vss vss nmos_lvt nfin=1
Neven_bar2_kp even_bar2_x ck8b even_bar2_p vdd pmos_lvt nfin=1
Neven_bar2_kps even_bar2_p even_bar2 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Neven_bar2_bn even_bar2_buf even_bar2 vss vss nmos_lvt nfin=2
Neven_bar2_bp even_bar2_buf even_bar2 vdd vdd pmos_lvt nfin=2
Neven_bar2_on main_h even_bar2_buf vss vss nmos_lvt nfin=4
Neven_bar2_op main_h even_bar2_buf vdd vdd pmos_lvt nfin=4

* even_bar latch 3, open while ck8 is high
* 2 fins: minimum, fanout of about two
Neven_bar3_tn even_bar2 ck8 even_bar3_x vss nmos_lvt nfin=2
Neven_bar3_tp even_bar2 ck8b even_bar3_x vdd pmos_lvt nfin=2
Neven_bar3_in even_bar3 even_bar3_x vss vss nmos_lvt nfin=2
Neven_bar3_ip even_bar3 even_bar3_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Neven_bar3_kn even_bar3_x ck8b even_bar3_n vss nmos_lvt nfin=1
Neven_bar3_kns even_bar3_n even_bar3 vss vss nmos_lvt nfin=1
Neven_bar3_kp even_bar3_x ck8 even_bar3_p vdd pmos_lvt nfin=1
Neven_bar3_kps even_bar3_p even_bar3 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Neven_bar3_bn even_bar3_buf even_bar3 vss vss nmos_lvt nfin=2
Neven_bar3_bp even_bar3_buf even_bar3 vdd vdd pmos_lvt nfin=2
Neven_bar3_on post_lb even_bar3_buf vss vss nmos_lvt nfin=4
Neven_bar3_op post_lb even_bar3_buf vdd vdd pmos_lvt nfin=4

* odd chain, one latch longer to put O[k] beside E[k+1]
* odd_true latch 0, open while ck8 is low
* 2 fins: minimum, fanout of about two
Nodd_true0_tn odd ck8b odd_true0_x vss nmos_lvt nfin=2
Nodd_true0_tp odd ck8 odd_true0_x vdd pmos_lvt nfin=2
Nodd_true0_in odd_true0 odd_true0_x vss vss nmos_lvt nfin=2
Nodd_true0_ip odd_true0 odd_true0_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_true0_kn odd_true0_x ck8 odd_true0_n vss nmos_lvt nfin=1
Nodd_true0_kns odd_true0_n odd_true0 vss vss nmos_lvt nfin=1
Nodd_true0_kp odd_true0_x ck8b odd_true0_p vdd pmos_lvt nfin=1
Nodd_true0_kps odd_true0_p odd_true0 vdd vdd pmos_lvt nfin=1

* odd_true latch 1, open while ck8 is high
* 2 fins: minimum, fanout of about two
Nodd_true1_tn odd_true0 ck8 odd_true1_x vss nmos_lvt nfin=2
Nodd_true1_tp odd_true0 ck8b odd_true1_x vdd pmos_lvt nfin=2
Nodd_true1_in odd_true1 odd_true1_x vss vss nmos_lvt nfin=2
Nodd_true1_ip odd_true1 odd_true1_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_true1_kn odd_true1_x ck8b odd_true1_n vss nmos_lvt nfin=1
Nodd_true1_kns odd_true1_n odd_true1 vss vss nmos_lvt nfin=1
Nodd_true1_kp odd_true1_x ck8 odd_true1_p vdd pmos_lvt nfin=1
Nodd_true1_kps odd_true1_p odd_true1 vdd vdd pmos_lvt nfin=1

* odd_true latch 2, open while ck8 is low
* 2 fins: minimum, fanout of about two
Nodd_true2_tn odd_true1 ck8b odd_true2_x vss nmos_lvt nfin=2
Nodd_true2_tp odd_true1 ck8 odd_true2_x vdd pmos_lvt nfin=2
Nodd_true2_in odd_true2 odd_true2_x vss vss nmos_lvt nfin=2
Nodd_true2_ip odd_true2 odd_true2_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_true2_kn odd_true2_x ck8 odd_true2_n vss nmos_lvt nfin=1
Nodd_true2_kns odd_true2_n odd_true2 vss vss nmos_lvt nfin=1
Nodd_true2_kp odd_true2_x ck8b odd_true2_p vdd pmos_lvt nfin=1
Nodd_true2_kps odd_true2_p odd_true2 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Nodd_true2_bn odd_true2_buf odd_true2 vss vss nmos_lvt nfin=2
Nodd_true2_bp odd_true2_buf odd_true2 vdd vdd pmos_lvt nfin=2
Nodd_true2_on pre_hb odd_true2_buf vss vss nmos_lvt nfin=4
Nodd_true2_op pre_hb odd_true2_buf vdd vdd pmos_lvt nfin=4

* odd_true latch 3, open while ck8 is high
* 2 fins: minimum, fanout of about two
Nodd_true3_tn odd_true2 ck8 odd_true3_x vss nmos_lvt nfin=2
Nodd_true3_tp odd_true2 ck8b odd_true3_x vdd pmos_lvt nfin=2
Nodd_true3_in odd_true3 odd_true3_x vss vss nmos_lvt nfin=2
Nodd_true3_ip odd_true3 odd_true3_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_true3_kn odd_true3_x ck8b odd_true3_n vss nmos_lvt nfin=1
Nodd_true3_kns odd_true3_n odd_true3 vss vss nmos_lvt nfin=1
Nodd_true3_kp odd_true3_x ck8 odd_true3_p vdd pmos_lvt nfin=1
Nodd_true3_kps odd_true3_p odd_true3 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Nodd_true3_bn odd_true3_buf odd_true3 vss vss nmos_lvt nfin=2
Nodd_true3_bp odd_true3_buf odd_true3 vdd vdd pmos_lvt nfin=2
Nodd_true3_on main_l odd_true3_buf vss vss nmos_lvt nfin=4
Nodd_true3_op main_l odd_true3_buf vdd vdd pmos_lvt nfin=4

* odd_true latch 4, open while ck8 is low
* 2 fins: minimum, fanout of about two
Nodd_true4_tn odd_true3 ck8b odd_true4_x vss nmos_lvt nfin=2
Nodd_true4_tp odd_true3 ck8 odd_true4_x vdd pmos_lvt nfin=2
Nodd_true4_in odd_true4 odd_true4_x vss vss nmos_lvt nfin=2
Nodd_true4_ip odd_true4 odd_true4_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_true4_kn odd_true4_x ck8 odd_true4_n vss nmos_lvt nfin=1
Nodd_true4_kns odd_true4_n odd_true4 vss vss nmos_lvt nfin=1
Nodd_true4_kp odd_true4_x ck8b odd_true4_p vdd pmos_lvt nfin=1
Nodd_true4_kps odd_true4_p odd_true4 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Nodd_true4_bn odd_true4_buf odd_true4 vss vss nmos_lvt nfin=2
Nodd_true4_bp odd_true4_buf odd_true4 vdd vdd pmos_lvt nfin=2
Nodd_true4_on post_hb odd_true4_buf vss vss nmos_lvt nfin=4
Nodd_true4_op post_hb odd_true4_buf vdd vdd pmos_lvt nfin=4

* odd_bar latch 0, open while ck8 is low
* 2 fins: minimum, fanout of about two
Nodd_bar0_tn oddb ck8b odd_bar0_x vss nmos_lvt nfin=2
Nodd_bar0_tp oddb ck8 odd_bar0_x vdd pmos_lvt nfin=2
Nodd_bar0_in odd_bar0 odd_bar0_x vss vss nmos_lvt nfin=2
Nodd_bar0_ip odd_bar0 odd_bar0_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_bar0_kn odd_bar0_x ck8 odd_bar0_n vss nmos_lvt nfin=1
Nodd_bar0_kns odd_bar0_n odd_bar0 vss vss nmos_lvt nfin=1
Nodd_bar0_kp odd_bar0_x ck8b odd_bar0_p vdd pmos_lvt nfin=1
Nodd_bar0_kps odd_bar0_p odd_bar0 vdd vdd pmos_lvt nfin=1

* odd_bar latch 1, open while ck8 is high
* 2 fins: minimum, fanout of about two
Nodd_bar1_tn odd_bar0 ck8 odd_bar1_x vss nmos_lvt nfin=2
Nodd_bar1_tp odd_bar0 ck8b odd_bar1_x vdd pmos_lvt nfin=2
Nodd_bar1_in odd_bar1 odd_bar1_x vss vss nmos_lvt nfin=2
Nodd_bar1_ip odd_bar1 odd_bar1_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_bar1_kn odd_bar1_x ck8b odd_bar1_n vss nmos_lvt nfin=1
Nodd_bar1_kns odd_bar1_n odd_bar1 vss vss nmos_lvt nfin=1
Nodd_bar1_kp odd_bar1_x ck8 odd_bar1_p vdd pmos_lvt nfin=1
Nodd_bar1_kps odd_bar1_p odd_bar1 vdd vdd pmos_lvt nfin=1

* odd_bar latch 2, open while ck8 is low
* 2 fins: minimum, fanout of about two
Nodd_bar2_tn odd_bar1 ck8b odd_bar2_x vss nmos_lvt nfin=2
Nodd_bar2_tp odd_bar1 ck8 odd_bar2_x vdd pmos_lvt nfin=2
Nodd_bar2_in odd_bar2 odd_bar2_x vss vss nmos_lvt nfin=2
Nodd_bar2_ip odd_bar2 odd_bar2_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_bar2_kn odd_bar2_x ck8 odd_bar2_n vss nmos_lvt nfin=1
Nodd_bar2_kns odd_bar2_n odd_bar2 vss vss nmos_lvt nfin=1
Nodd_bar2_kp odd_bar2_x ck8b odd_bar2_p vdd pmos_lvt nfin=1
Nodd_bar2_kps odd_bar2_p odd_bar2 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Nodd_bar2_bn odd_bar2_buf odd_bar2 vss vss nmos_lvt nfin=2
Nodd_bar2_bp odd_bar2_buf odd_bar2 vdd vdd pmos_lvt nfin=2
Nodd_bar2_on pre_h odd_bar2_buf vss vss nmos_lvt nfin=4
Nodd_bar2_op pre_h odd_bar2_buf vdd vdd pmos_lvt nfin=4

* odd_bar latch 3, open while ck8 is high
* 2 fins: minimum, fanout of about two
Nodd_bar3_tn odd_bar2 ck8 odd_bar3_x vss nmos_lvt nfin=2
Nodd_bar3_tp odd_bar2 ck8b odd_bar3_x vdd pmos_lvt nfin=2
Nodd_bar3_in odd_bar3 odd_bar3_x vss vss nmos_lvt nfin=2
Nodd_bar3_ip odd_bar3 odd_bar3_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_bar3_kn odd_bar3_x ck8b odd_bar3_n vss nmos_lvt nfin=1
Nodd_bar3_kns odd_bar3_n odd_bar3 vss vss nmos_lvt nfin=1
Nodd_bar3_kp odd_bar3_x ck8 odd_bar3_p vdd pmos_lvt nfin=1
Nodd_bar3_kps odd_bar3_p odd_bar3 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Nodd_bar3_bn odd_bar3_buf odd_bar3 vss vss nmos_lvt nfin=2
Nodd_bar3_bp odd_bar3_buf odd_bar3 vdd vdd pmos_lvt nfin=2
Nodd_bar3_on main_lb odd_bar3_buf vss vss nmos_lvt nfin=4
Nodd_bar3_op main_lb odd_bar3_buf vdd vdd pmos_lvt nfin=4

* odd_bar latch 4, open while ck8 is low
* 2 fins: minimum, fanout of about two
Nodd_bar4_tn odd_bar3 ck8b odd_bar4_x vss nmos_lvt nfin=2
Nodd_bar4_tp odd_bar3 ck8 odd_bar4_x vdd pmos_lvt nfin=2
Nodd_bar4_in odd_bar4 odd_bar4_x vss vss nmos_lvt nfin=2
Nodd_bar4_ip odd_bar4 odd_bar4_x vdd vdd pmos_lvt nfin=2
* 1 fin: keeper, overdriven by the 2-fin gate
Nodd_bar4_kn odd_bar4_x ck8 odd_bar4_n vss nmos_lvt nfin=1
Nodd_bar4_kns odd_bar4_n odd_bar4 vss vss nmos_lvt nfin=1
Nodd_bar4_kp odd_bar4_x ck8b odd_bar4_p vdd pmos_lvt nfin=1
Nodd_bar4_kps odd_bar4_p odd_bar4 vdd vdd pmos_lvt nfin=1

* 2 then 4 fins: 4 fF of mux gate
Nodd_bar4_bn odd_bar4_buf odd_bar4 vss vss nmos_lvt nfin=2
Nodd_bar4_bp odd_bar4_buf odd_bar4 vdd vdd pmos_lvt nfin=2
Nodd_bar4_on post_h odd_bar4_buf vss vss nmos_lvt nfin=4
Nodd_bar4_op post_h odd_bar4_buf vdd vdd pmos_lvt nfin=4

* wire load
Cw_master0_x master0_x vss {cwire*cfac}
Cw_master0_n master0_n vss {cwire*cfac}
Cw_master0_p master0_p vss {cwire*cfac}
Cw_master0 master0 vss {cwire*cfac}
Cw_slave0_x slave0_x vss {cwire*cfac}
Cw_slave0_n slave0_n vss {cwire*cfac}
Cw_slave0_p slave0_p vss {cwire*cfac}
Cw_word0 word0 vss {cwire*cfac}
Cw_master1_x master1_x vss {cwire*cfac}
Cw_master1_n master1_n vss {cwire*cfac}
Cw_master1_p master1_p vss {cwire*cfac}
Cw_master1 master1 vss {cwire*cfac}
Cw_slave1_x slave1_x vss {cwire*cfac}
Cw_slave1_n slave1_n vss {cwire*cfac}
Cw_slave1_p slave1_p vss {cwire*cfac}
Cw_word1 word1 vss {cwire*cfac}
Cw_master2_x master2_x vss {cwire*cfac}
Cw_master2_n master2_n vss {cwire*cfac}
Cw_master2_p master2_p vss {cwire*cfac}
Cw_master2 master2 vss {cwire*cfac}
Cw_slave2_x slave2_x vss {cwire*cfac}
Cw_slave2_n slave2_n vss {cwire*cfac}
Cw_slave2_p slave2_p vss {cwire*cfac}
Cw_word2 word2 vss {cwire*cfac}
Cw_master3_x master3_x vss {cwire*cfac}
Cw_master3_n master3_n vss {cwire*cfac}
Cw_master3_p master3_p vss {cwire*cfac}
Cw_master3 master3 vss {cwire*cfac}
Cw_slave3_x slave3_x vss {cwire*cfac}
Cw_slave3_n slave3_n vss {cwire*cfac}
Cw_slave3_p slave3_p vss {cwire*cfac}
Cw_word3 word3 vss {cwire*cfac}
Cw_master4_x master4_x vss {cwire*cfac}
Cw_master4_n master4_n vss {cwire*cfac}
Cw_master4_p master4_p vss {cwire*cfac}
Cw_master4 master4 vss {cwire*cfac}
Cw_slave4_x slave4_x vss {cwire*cfac}
Cw_slave4_n slave4_n vss {cwire*cfac}
Cw_slave4_p slave4_p vss {cwire*cfac}
Cw_word4 word4 vss {cwire*cfac}
Cw_master5_x master5_x vss {cwire*cfac}
Cw_master5_n master5_n vss {cwire*cfac}
Cw_master5_p master5_p vss {cwire*cfac}
Cw_master5 master5 vss {cwire*cfac}
Cw_slave5_x slave5_x vss {cwire*cfac}
Cw_slave5_n slave5_n vss {cwire*cfac}
Cw_slave5_p slave5_p vss {cwire*cfac}
Cw_word5 word5 vss {cwire*cfac}
Cw_master6_x master6_x vss {cwire*cfac}
Cw_master6_n master6_n vss {cwire*cfac}
Cw_master6_p master6_p vss {cwire*cfac}
Cw_master6 master6 vss {cwire*cfac}
Cw_slave6_x slave6_x vss {cwire*cfac}
Cw_slave6_n slave6_n vss {cwire*cfac}
Cw_slave6_p slave6_p vss {cwire*cfac}
Cw_word6 word6 vss {cwire*cfac}
Cw_master7_x master7_x vss {cwire*cfac}
Cw_master7_n master7_n vss {cwire*cfac}
Cw_master7_p master7_p vss {cwire*cfac}
Cw_master7 master7 vss {cwire*cfac}
Cw_slave7_x slave7_x vss {cwire*cfac}
Cw_slave7_n slave7_n vss {cwire*cfac}
Cw_slave7_p slave7_p vss {cwire*cfac}
Cw_word7 word7 vss {cwire*cfac}
Cw_first0 first0 vss {cwire*cfac}
Cw_first1 first1 vss {cwire*cfac}
Cw_first2 first2 vss {cwire*cfac}
Cw_first3 first3 vss {cwire*cfac}
Cw_second4_x second4_x vss {cwire*cfac}
Cw_second4_n second4_n vss {cwire*cfac}
Cw_second4_p second4_p vss {cwire*cfac}
Cw_second4 second4 vss {cwire*cfac}
Cw_second5_x second5_x vss {cwire*cfac}
Cw_second5_n second5_n vss {cwire*cfac}
Cw_second5_p second5_p vss {cwire*cfac}
Cw_second5 second5 vss {cwire*cfac}
Cw_second6_x second6_x vss {cwire*cfac}
Cw_second6_n second6_n vss {cwire*cfac}
Cw_second6_p second6_p vss {cwire*cfac}
Cw_second6 second6 vss {cwire*cfac}
Cw_second7_x second7_x vss {cwire*cfac}
Cw_second7_n second7_n vss {cwire*cfac}
Cw_second7_p second7_p vss {cwire*cfac}
Cw_second7 second7 vss {cwire*cfac}
Cw_even0_z even0_z vss {cwire*cfac}
Cw_even0 even0 vss {cwire*cfac}
Cw_even1_z even1_z vss {cwire*cfac}
Cw_even1 even1 vss {cwire*cfac}
Cw_odd0_z odd0_z vss {cwire*cfac}
Cw_odd0 odd0 vss {cwire*cfac}
Cw_odd1_z odd1_z vss {cwire*cfac}
Cw_odd1 odd1 vss {cwire*cfac}
Cw_even0_master_x even0_master_x vss {cwire*cfac}
Cw_even0_master_n even0_master_n vss {cwire*cfac}
Cw_even0_master_p even0_master_p vss {cwire*cfac}
Cw_even0_master even0_master vss {cwire*cfac}
Cw_even0_slave_x even0_slave_x vss {cwire*cfac}
Cw_even0_slave_n even0_slave_n vss {cwire*cfac}
Cw_even0_slave_p even0_slave_p vss {cwire*cfac}
Cw_even0_reg even0_reg vss {cwire*cfac}
Cw_even1_master_x even1_master_x vss {cwire*cfac}
Cw_even1_master_n even1_master_n vss {cwire*cfac}
Cw_even1_master_p even1_master_p vss {cwire*cfac}
Cw_even1_master even1_master vss {cwire*cfac}
Cw_even1_slave_x even1_slave_x vss {cwire*cfac}
Cw_even1_slave_n even1_slave_n vss {cwire*cfac}
Cw_even1_slave_p even1_slave_p vss {cwire*cfac}
Cw_even1_reg even1_reg vss {cwire*cfac}
Cw_odd0_master_x odd0_master_x vss {cwire*cfac}
Cw_odd0_master_n odd0_master_n vss {cwire*cfac}
Cw_odd0_master_p odd0_master_p vss {cwire*cfac}
Cw_odd0_master odd0_master vss {cwire*cfac}
Cw_odd0_slave_x odd0_slave_x vss {cwire*cfac}
Cw_odd0_slave_n odd0_slave_n vss {cwire*cfac}
Cw_odd0_slave_p odd0_slave_p vss {cwire*cfac}
Cw_odd0_reg odd0_reg vss {cwire*cfac}
Cw_odd1_master_x odd1_master_x vss {cwire*cfac}
Cw_odd1_master_n odd1_master_n vss {cwire*cfac}
Cw_odd1_master_p odd1_master_p vss {cwire*cfac}
Cw_odd1_master odd1_master vss {cwire*cfac}
Cw_odd1_slave_x odd1_slave_x vss {cwire*cfac}
Cw_odd1_slave_n odd1_slave_n vss {cwire*cfac}
Cw_odd1_slave_p odd1_slave_p vss {cwire*cfac}
Cw_odd1_reg odd1_reg vss {cwire*cfac}
Cw_even0_first even0_first vss {cwire*cfac}
Cw_odd0_first odd0_first vss {cwire*cfac}
Cw_even1_second_x even1_second_x vss {cwire*cfac}
Cw_even1_second_n even1_second_n vss {cwire*cfac}
Cw_even1_second_p even1_second_p vss {cwire*cfac}
Cw_even1_second even1_second vss {cwire*cfac}
Cw_odd1_second_x odd1_second_x vss {cwire*cfac}
Cw_odd1_second_n odd1_second_n vss {cwire*cfac}
Cw_odd1_second_p odd1_second_p vss {cwire*cfac}
Cw_odd1_second odd1_second vss {cwire*cfac}
Cw_even_z even_z vss {cwire*cfac}
Cw_even even vss {cwire*cfac}
Cw_odd_z odd_z vss {cwire*cfac}
Cw_odd odd vss {cwire*cfac}
Cw_evenb evenb vss {cwire*cfac}
Cw_oddb oddb vss {cwire*cfac}
Cw_even_true0_x even_true0_x vss {cwire*cfac}
Cw_even_true0_n even_true0_n vss {cwire*cfac}
Cw_even_true0_p even_true0_p vss {cwire*cfac}
Cw_even_true0 even_true0 vss {cwire*cfac}
Cw_even_true1_x even_true1_x vss {cwire*cfac}
Cw_even_true1_n even_true1_n vss {cwire*cfac}
Cw_even_true1_p even_true1_p vss {cwire*cfac}
Cw_even_true1 even_true1 vss {cwire*cfac}
Cw_even_true1_buf even_true1_buf vss {cwire*cfac}
Cw_pre_l pre_l vss {cwire*cfac}
Cw_even_true2_x even_true2_x vss {cwire*cfac}
Cw_even_true2_n even_true2_n vss {cwire*cfac}
Cw_even_true2_p even_true2_p vss {cwire*cfac}
Cw_even_true2 even_true2 vss {cwire*cfac}
Cw_even_true2_buf even_true2_buf vss {cwire*cfac}
Cw_main_hb main_hb vss {cwire*cfac}
Cw_even_true3_x even_true3_x vss {cwire*cfac}
Cw_even_true3_n even_true3_n vss {cwire*cfac}
Cw_even_true3_p even_true3_p vss {cwire*cfac}
Cw_even_true3 even_true3 vss {cwire*cfac}
Cw_even_true3_buf even_true3_buf vss {cwire*cfac}
Cw_post_l post_l vss {cwire*cfac}
Cw_even_bar0_x even_bar0_x vss {cwire*cfac}
Cw_even_bar0_n even_bar0_n vss {cwire*cfac}
Cw_even_bar0_p even_bar0_p vss {cwire*cfac}
Cw_even_bar0 even_bar0 vss {cwire*cfac}
Cw_even_bar1_x even_bar1_x vss {cwire*cfac}
Cw_even_bar1_n even_bar1_n vss {cwire*cfac}
Cw_even_bar1_p even_bar1_p vss {cwire*cfac}
Cw_even_bar1 even_bar1 vss {cwire*cfac}
Cw_even_bar1_buf even_bar1_buf vss {cwire*cfac}
Cw_pre_lb pre_lb vss {cwire*cfac}
Cw_even_bar2_x even_bar2_x vss {cwire*cfac}
Cw_even_bar2_n even_bar2_n vss {cwire*cfac}
Cw_even_bar2_p even_bar2_p vss {cwire*cfac}
Cw_even_bar2 even_bar2 vss {cwire*cfac}
Cw_even_bar2_buf even_bar2_buf vss {cwire*cfac}
Cw_main_h main_h vss {cwire*cfac}
Cw_even_bar3_x even_bar3_x vss {cwire*cfac}
Cw_even_bar3_n even_bar3_n vss {cwire*cfac}
Cw_even_bar3_p even_bar3_p vss {cwire*cfac}
Cw_even_bar3 even_bar3 vss {cwire*cfac}
Cw_even_bar3_buf even_bar3_buf vss {cwire*cfac}
Cw_post_lb post_lb vss {cwire*cfac}
Cw_odd_true0_x odd_true0_x vss {cwire*cfac}
Cw_odd_true0_n odd_true0_n vss {cwire*cfac}
Cw_odd_true0_p odd_true0_p vss {cwire*cfac}
Cw_odd_true0 odd_true0 vss {cwire*cfac}
Cw_odd_true1_x odd_true1_x vss {cwire*cfac}
Cw_odd_true1_n odd_true1_n vss {cwire*cfac}
Cw_odd_true1_p odd_true1_p vss {cwire*cfac}
Cw_odd_true1 odd_true1 vss {cwire*cfac}
Cw_odd_true2_x odd_true2_x vss {cwire*cfac}
Cw_odd_true2_n odd_true2_n vss {cwire*cfac}
Cw_odd_true2_p odd_true2_p vss {cwire*cfac}
Cw_odd_true2 odd_true2 vss {cwire*cfac}
Cw_odd_true2_buf odd_true2_buf vss {cwire*cfac}
Cw_pre_hb pre_hb vss {cwire*cfac}
Cw_odd_true3_x odd_true3_x vss {cwire*cfac}
Cw_odd_true3_n odd_true3_n vss {cwire*cfac}
Cw_odd_true3_p odd_true3_p vss {cwire*cfac}
Cw_odd_true3 odd_true3 vss {cwire*cfac}
Cw_odd_true3_buf odd_true3_buf vss {cwire*cfac}
Cw_main_l main_l vss {cwire*cfac}
Cw_odd_true4_x odd_true4_x vss {cwire*cfac}
Cw_odd_true4_n odd_true4_n vss {cwire*cfac}
Cw_odd_true4_p odd_true4_p vss {cwire*cfac}
Cw_odd_true4 odd_true4 vss {cwire*cfac}
Cw_odd_true4_buf odd_true4_buf vss {cwire*cfac}
Cw_post_hb post_hb vss {cwire*cfac}
Cw_odd_bar0_x odd_bar0_x vss {cwire*cfac}
Cw_odd_bar0_n odd_bar0_n vss {cwire*cfac}
Cw_odd_bar0_p odd_bar0_p vss {cwire*cfac}
Cw_odd_bar0 odd_bar0 vss {cwire*cfac}
Cw_odd_bar1_x odd_bar1_x vss {cwire*cfac}
Cw_odd_bar1_n odd_bar1_n vss {cwire*cfac}
Cw_odd_bar1_p odd_bar1_p vss {cwire*cfac}
Cw_odd_bar1 odd_bar1 vss {cwire*cfac}
Cw_odd_bar2_x odd_bar2_x vss {cwire*cfac}
Cw_odd_bar2_n odd_bar2_n vss {cwire*cfac}
Cw_odd_bar2_p odd_bar2_p vss {cwire*cfac}
Cw_odd_bar2 odd_bar2 vss {cwire*cfac}
Cw_odd_bar2_buf odd_bar2_buf vss {cwire*cfac}
Cw_pre_h pre_h vss {cwire*cfac}
Cw_odd_bar3_x odd_bar3_x vss {cwire*cfac}
Cw_odd_bar3_n odd_bar3_n vss {cwire*cfac}
Cw_odd_bar3_p odd_bar3_p vss {cwire*cfac}
Cw_odd_bar3 odd_bar3 vss {cwire*cfac}
Cw_odd_bar3_buf odd_bar3_buf vss {cwire*cfac}
Cw_main_lb main_lb vss {cwire*cfac}
Cw_odd_bar4_x odd_bar4_x vss {cwire*cfac}
Cw_odd_bar4_n odd_bar4_n vss {cwire*cfac}
Cw_odd_bar4_p odd_bar4_p vss {cwire*cfac}
Cw_odd_bar4 odd_bar4 vss {cwire*cfac}
Cw_odd_bar4_buf odd_bar4_buf vss {cwire*cfac}
Cw_post_h post_h vss {cwire*cfac}
.ends ser8to2

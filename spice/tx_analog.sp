* tx_analog ckin t0 t1 t2 t3 t4 t5 t6 d0 d1 d2 d3 d4 d5 d6 d7 ibias en pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 swap short strobe ost0 ost1 ost2 ost3 ost4 ost5 txp txn decision ck2 vdd vss
.subckt tx_analog ckin t0 t1 t2 t3 t4 t5 t6 d0 d1 d2 d3 d4 d5 d6 d7 ibias en
+ pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 swap short strobe
+ ost0 ost1 ost2 ost3 ost4 ost5 txp txn decision ck2 vdd vss

* clocks
Xdcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd vss dcc
Xdiv4 ck8 ck4 ck4b vdd vss tspc_div2
Xdiv2 ck4 ck2 ck2b vdd vss tspc_div2
Xclkbuf ck8 ck8b vbn clkp clkn vdd vss cml_clkbuf

* data
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck2b ck4 ck4b ck8 ck8b
+ pre_h pre_hb pre_l pre_lb main_h main_hb main_l main_lb post_h post_hb post_l post_lb vdd vss ser8to2
Xmux_pre pre_h pre_hb pre_l pre_lb clkp clkn vbn prep pren vdd vss cml_mux
Xmux_main main_h main_hb main_l main_lb clkp clkn vbn mainp mainn vdd vss cml_mux
Xmux_post post_h post_hb post_l post_lb clkp clkn vbn postp postn vdd vss cml_mux

* driver and pad
Xbias ibias en vbn vdd vss bias
Xdrv mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5
+ vbn txp txn vdd vss ffe_driver
Xpad txp txn vdd vss pad

* duty sensing at the pad
Xdet txp txn swap short inp inn vdd vss duty_det
Xcmp inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss strongarm
.ends tx_analog

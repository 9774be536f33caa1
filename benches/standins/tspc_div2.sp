* tspc_div2 ck q qb vdd vss
.subckt tspc_div2 ck q qb vdd vss
cin ck vss 2f
aclock [ck] [dck] adc
aflop dd dck null null dq dqb flop
ainv dq dd inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aout [dq dqb] [q qb] dac
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=12p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends tspc_div2

* dcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd vss
.subckt dcc ckin t0 t1 t2 t3 t4 t5 t6 ibias ck8 ck8b vdd vss
cin ckin vss 2f
btrue nt vss v = {vdd}*0.5*(1+tanh(40*(v(ckin)-{vdd}/2)))
bcomp nc vss v = {vdd}*0.5*(1-tanh(40*(v(ckin)-{vdd}/2)))
rt nt ck8 100
rc nc ck8b 100
ct ck8 vss 50f
cc ck8b vss 50f
.ends dcc

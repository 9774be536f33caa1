* cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
.subckt cml_clkbuf ck8 ck8b vbn clkp clkn vdd vss
cin ck8 vss 3f
cinb ck8b vss 3f
bp np vss v = 0.45 + 0.15*tanh(20*(v(ck8)-v(ck8b)))
bn nn vss v = 0.45 - 0.15*tanh(20*(v(ck8)-v(ck8b)))
rp np clkp 100
rn nn clkn 100
cp clkp vss 30f
cn clkn vss 30f
.ends cml_clkbuf

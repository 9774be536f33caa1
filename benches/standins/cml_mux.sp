* cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
.subckt cml_mux h hb l lb clkp clkn vbn outp outn vdd vss
bp np vss v = 0.4 + 0.15*tanh(8*(0.5*(1+tanh(30*(v(clkp)-v(clkn))))*(v(h)-v(hb)) + 0.5*(1-tanh(30*(v(clkp)-v(clkn))))*(v(l)-v(lb))))
bn nn vss v = 0.4 - 0.15*tanh(8*(0.5*(1+tanh(30*(v(clkp)-v(clkn))))*(v(h)-v(hb)) + 0.5*(1-tanh(30*(v(clkp)-v(clkn))))*(v(l)-v(lb))))
rp np outp 100
rn nn outn 100
cp outp vss 30f
cn outn vss 30f
.ends cml_mux

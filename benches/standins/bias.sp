* bias ibias en vbn vdd vss
.subckt bias ibias en vbn vdd vss
Ndiode ibias ibias vss vss nmos_lvt nfin=4
rout ibias vbn 1
.ends bias

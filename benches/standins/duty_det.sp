* duty_det txp txn swap short inp inn vdd vss
.subckt duty_det txp txn swap short inp inn vdd vss
rp txp inp 200k
rn txn inn 200k
cp inp vss 10f
cn inn vss 10f
.ends duty_det

* strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss
.subckt strongarm inp inn strobe ost0 ost1 ost2 ost3 ost4 ost5 decision vdd vss
rdecision decision vss 1k
.ends strongarm

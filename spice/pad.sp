* pad txp txn vdd vss
.subckt pad txp txn vdd vss
cp txp vss {150f*cfac}
cn txn vss {150f*cfac}
.ends pad

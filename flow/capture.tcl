# d[7:0] against ser8to2's capture flop, in ps from the rising edge of ck2 at the pins
# provisional values, to be replaced by the capture flop's unit testbench at ss and ff
set capture_setup_ps 30
set capture_hold_ps 20

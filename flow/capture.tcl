# d[7:0] against ser8to2's capture flop, in ps from the rising edge of ck2 at the pins
# setup is the worst of ss and tt, hold the worst of ff and tt, each rounded up to a whole ps, from
# python -m lieedgetx.blocks --corners "tt ss ff" --decks ser8to2_capture
set capture_setup_ps 27
set capture_hold_ps -1

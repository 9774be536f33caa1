ser8to2 unit testbench, ss
.include ../../build/kit/ss.spice
.include ser8to2_body.inc
.end

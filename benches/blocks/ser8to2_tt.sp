ser8to2 unit testbench, tt
.include ../../build/kit/tt.spice
.include ser8to2_body.inc
.end

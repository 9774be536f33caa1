strongarm testbench, tt
.include ../../build/kit/tt.spice
.param vcm=0.5
.include strongarm_body.inc
.end

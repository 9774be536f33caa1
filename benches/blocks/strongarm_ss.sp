strongarm testbench, ss
.include ../../build/kit/ss.spice
.param vcm=0.455
.include strongarm_body.inc
.end

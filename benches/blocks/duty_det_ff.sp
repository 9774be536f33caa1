duty_det testbench, ff
.include ../../build/kit/ff.spice
.include duty_det_body.inc
.end

duty_det testbench, tt
.include ../../build/kit/tt.spice
.include duty_det_body.inc
.end

dcc unit bench with both dividers, tt
.include ../../build/kit/tt.spice
.include dcc_body.inc
.end

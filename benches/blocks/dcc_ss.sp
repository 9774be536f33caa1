dcc unit bench with both dividers, ss
.include ../../build/kit/ss.spice
.include dcc_body.inc
.end

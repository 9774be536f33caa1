tspc_div2 unit bench, tt
.include ../../build/kit/tt.spice
.include tspc_div2_body.inc
.end

tspc_div2 unit bench, ss
.include ../../build/kit/ss.spice
.include tspc_div2_body.inc
.end

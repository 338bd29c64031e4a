* ff_cold model lines for the block benches under benches/blocks (run outside signoff).
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.param vdd=1.32
.param vddh=3.6

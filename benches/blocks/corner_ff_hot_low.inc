* ff_hot_low model lines for the block benches under benches/blocks: a crossed corner, outside the locked ones.
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.08
.param vddh=3.0

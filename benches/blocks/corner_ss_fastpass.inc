* ss_fastpass model lines for the block benches under benches/blocks: a crossed corner, outside the locked ones.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.08
.param vddh=3.0

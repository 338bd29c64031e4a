* ff_slowpass model lines for the block benches under benches/blocks: a crossed corner, outside the locked ones.
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.32
.param vddh=3.6

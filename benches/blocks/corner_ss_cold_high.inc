* ss_cold_high model lines for the block benches under benches/blocks: a crossed corner, outside the locked ones.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.32
.param vddh=3.6

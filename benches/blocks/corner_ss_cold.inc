* ss_cold model lines for the block benches under benches/blocks (run outside signoff).
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.08
.param vddh=3.0

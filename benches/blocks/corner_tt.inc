* Typical-corner model lines for the block benches under benches/blocks (run outside signoff).
* signoff writes its own header for every corner; these benches only serve block design at tt.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vddh=3.3

* inductor3: lumped model of the kit's centre-tapped octagonal inductor (TopMetal2), from its geometry
* The kit gives the inductor3 device for layout and LVS but no simulation model; this stands in for it.

* Pins as the kit's symbol: la, centre tap lc, lb, substrate b. Parameters as the symbol: trace width w,
* spacing s, inner diameter d, turns nr_r.
.subckt inductor3 la lc lb b w=8e-6 s=2.1e-6 d=300e-6 nr_r=12 m=1

* geometry of the whole spiral
.param dout = {d + 2*nr_r*(w + s) - 2*s}
.param davg = {(d + dout)/2}
.param fill = {(dout - d)/(dout + d)}
.param length = {nr_r*8*tan(3.14159265/8)*davg}

* Modified Wheeler formula for an octagonal spiral (K1 1.07, K2 3.29; Mohan, Hershenson, Boyd and
* Lee, Simple accurate expressions for planar spiral inductances, IEEE JSSC 1999)
.param ltotal = {1.07*4*3.14159265e-7*nr_r*nr_r*davg/(1 + 3.29*fill)}

* halves of a symmetric winding couple strongly: k 0.6 (estimate)
.param kc = 0.6
.param lhalf = {ltotal/(2*(1 + kc))}

* TopMetal2 11 mohm/sq; x1.3 for current crowding at 915 MHz (skin depth 2.8 um, trace 3 um thick)
.param rhalf = {1.3*0.011*length/w/2}

* oxide to a patterned ground shield in Metal1, about 11 um under TopMetal2; the shield's slotted
* strips (about 20 ohm) keep the substrate's loss out, which at about 500 ohm would halve Q
.param cox = {3.45e-11*dout*dout/9e-6}
.param cwind = {2e-12*davg}

* the winding runs la, centre tap, lb: both halves in the same sense, so k aids in the differential mode
la la na {lhalf}
ra na lc {rhalf}
rb lc nb {rhalf}
lb nb lb {lhalf}
kab la lb {kc}
cw la lb {cwind}
coxa la sa {cox/4}
rsa sa b 20
coxb lb sb {cox/4}
rsb sb b 20
coxc lc sc {cox/2}
rsc sc b 10
.ends inductor3

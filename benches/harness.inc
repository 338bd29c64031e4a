* Surroundings of solsic_core shared by every bench
* The n halves of the RX port and the tap run in antiphase; a negative code sets the sign bit.
.include design/offcore/coil.spice
.include design/offcore/nextstage_load.spice

.param sic=1 dstep=0 icode=0 qcode=0
.param frf=915e6 phrx=0 vrx=0 arx=0 vtap=0 atap=0 ftone=940e6 vtone=0 ibias=100u vnext=0.7
.param bit(c,k)='floor(abs(c)/2**k) - 2*floor(abs(c)/2**(k+1))'

Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddh}
Ibias 0 nib {ibias}
Rib nib ibias 50

* RX port halves: carrier and tone EMFs in series, then 50 ohm (the port), an ideal 47 pF DC block
* (the LNA input sits at its own DC) and the coil to the core's rx pin.
Vrxp erxp 0 dc 0 ac {arx} {phrx} sin(0 {vrx} {frf} 0 0 {phrx})
Vtnp etnp erxp dc 0 sin(0 {vtone} {ftone} 0 0 0)
Rsp etnp portp 50
Cblkp portp blkp 47p
Xcoilp blkp rx_p coil
Vrxn erxn 0 dc 0 ac {arx} {phrx+180} sin(0 {vrx} {frf} 0 0 {phrx+180})
Vtnn etnn erxn dc 0 sin(0 {vtone} {ftone} 0 0 180)
Rsn etnn portn 50
Cblkn portn blkn 47p
Xcoiln blkn rx_n coil

* Tap halves.
Vtapp etapp 0 dc 0 ac {atap} 0 sin(0 {vtap} {frf} 0 0 0)
Rtapp etapp tap_p 50
Vtapn etapn 0 dc 0 ac {atap} 180 sin(0 {vtap} {frf} 0 0 180)
Rtapn etapn tap_n 50

* Next stage's load.
Vnext vnext 0 {vnext}
Xldp out_p vnext nextstage_load
Xldn out_n vnext nextstage_load

* Static pins.
Vsic sic_en 0 {sic*vdd}
Vd0 dstep0 0 {bit(dstep,0)*vdd}
Vd1 dstep1 0 {bit(dstep,1)*vdd}
Vd2 dstep2 0 {bit(dstep,2)*vdd}
Vd3 dstep3 0 {bit(dstep,3)*vdd}
Vd4 dstep4 0 {bit(dstep,4)*vdd}
Visg i_sgn 0 {(icode < 0 ? 1 : 0)*vdd}
Vim0 i_mag0 0 {bit(icode,0)*vdd}
Vim1 i_mag1 0 {bit(icode,1)*vdd}
Vim2 i_mag2 0 {bit(icode,2)*vdd}
Vim3 i_mag3 0 {bit(icode,3)*vdd}
Vim4 i_mag4 0 {bit(icode,4)*vdd}
Vim5 i_mag5 0 {bit(icode,5)*vdd}
Vqsg q_sgn 0 {(qcode < 0 ? 1 : 0)*vdd}
Vqm0 q_mag0 0 {bit(qcode,0)*vdd}
Vqm1 q_mag1 0 {bit(qcode,1)*vdd}
Vqm2 q_mag2 0 {bit(qcode,2)*vdd}
Vqm3 q_mag3 0 {bit(qcode,3)*vdd}
Vqm4 q_mag4 0 {bit(qcode,4)*vdd}
Vqm5 q_mag5 0 {bit(qcode,5)*vdd}

Xcore vdd vddh 0 rx_p rx_n out_p out_n tap_p tap_n ibias sic_en
+ dstep0 dstep1 dstep2 dstep3 dstep4
+ i_sgn i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5
+ q_sgn q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 solsic_core

vm_fullscale: signal current per side drawn from out at code +63 on I and on Q, 915 MHz
.param vcmv=0.88 iref=103u vout=0.65 vgate=0.1
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcm 0 {vcmv}

* bias stand-in: a replica of one unit half (pair device, gate at vcm, over a tail device whose gate
* is taken from the replica's drain), with ideal references iref (vbnf) and iref/2 (vbnh)
xrf vbnf vcm yf 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xdf yf vbnf 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
idf vdd vbnf {iref}
xrh vbnh vcm yh 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xdh yh vbnh 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
idh vdd vbnh {iref/2}

* gates at vcm; vgate peak per side on one axis at a time
vip gi_p vcm dc 0 ac {vgate} 0
vin gi_n vcm dc 0 ac {vgate} 180
vqp gq_p vcm dc 0 ac 0 0
vqn gq_n vcm dc 0 ac 0 180
vop out_p 0 {vout}
von out_n 0 {vout}

* code +63 on both axes: signs low, every magnitude bit at vdd
xvm gi_p gi_n gq_p gq_n out_p out_n 0 vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vbnf vbnh vdd 0 vm

.control
set num_threads=1
set noaskquit
op
let dc_ma = -1000*(i(vop) + i(von))/2
echo "dc_per_side_ma = $&dc_ma"
* every plot has its own vectors: carry the numbers over as variables
let vg = @vip[acmag]
set vdrive = "$&vg"

* current drawn from out, so positive for a positive code; a swapped pair of nets turns it negative
ac lin 1 915e6 915e6
let ii = -1000*real(vop#branch - von#branch)/2
set iaxis = "$&ii"
echo "i_axis_ma = $iaxis"

alter vip acmag=0
alter vin acmag=0
alter vqp acmag=$vdrive
alter vqn acmag=$vdrive
ac lin 1 915e6 915e6
let iq = -1000*real(vop#branch - von#branch)/2
echo "q_axis_ma = $&iq"

* the weaker axis is the figure
let lesser = $iaxis
if iq < lesser
  let lesser = iq
end
echo "fullscale_ma = $&lesser"
.endc
.end

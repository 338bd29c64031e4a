* vm_fullscale_stub: stand-ins for the kit's NMOS and for vm, with a known transconductance per axis
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
rds d s 10k
.ends

* per axis, gm/2 from each gate pair into each out; 100 ohm of DC load per side
.subckt vm gi_p gi_n gq_p gq_n out_p out_n i_sgn i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 i_mag5
+ q_sgn q_mag0 q_mag1 q_mag2 q_mag3 q_mag4 q_mag5 vbnf vbnh vdd vss
gip out_p vss gi_p gi_n {gmi/2}
gin out_n vss gi_n gi_p {gmi/2}
gqp out_p vss gq_p gq_n {gmq/2}
gqn out_n vss gq_n gq_p {gmq/2}
rp out_p vss 100
rn out_n vss 100
.ends

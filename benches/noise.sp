noise: NF penalty from enabling the canceller at full code with the transmitter off (.noise)
.include design/solsic_core.spice
.include benches/harness.inc

* KLU stops .noise with an error; the default sparse solver here overrides the configuration's klu
.options sparse
.control
set noaskquit
alterparam sic=0
alterparam dstep=0
alterparam icode=63
alterparam qcode=63
reset
noise v(out_p,out_n) vrxp lin 21 860meg 960meg 1
setplot noise1
write noise_dis.raw
alterparam sic=1
reset
noise v(out_p,out_n) vrxp lin 21 860meg 960meg 1
setplot noise3
write noise_en.raw
echo "noise_states = 2"
.endc
.end

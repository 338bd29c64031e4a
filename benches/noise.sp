noise: NF penalty from enabling the canceller at full code with the transmitter off (.noise)
* Specification, Definitions, NF penalty: NF at the RX port, output across the load, from .noise
* at 860, 915 and 960 MHz: canceller enabled (divider at its least attenuating step, full code on
* both axes, tap source at zero with its 50 ohm) minus canceller disabled; the worst frequency
* counts. The noise of every generator is written per state (noise_en.raw, noise_dis.raw);
* benches/noise_post.py takes F = total output noise / output noise of the two RX source
* resistors (at the simulated temperature) and each block's share of the penalty (design-review R8).
.include design/solsic_core.spice
.include benches/harness.inc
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

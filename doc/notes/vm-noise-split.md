# The VM's noise split into tails, source resistors and pair devices

**Seen.** The NF penalty misses its 2.0 dB row at every corner (row `nf_penalty`), and the VM adds
0.60 to 0.71 of the LNA's own output noise (`noise.share_vm`). `benches/blocks/vm_noise_split.py`
reads the same `.noise` runs and sums the VM's device totals by role, as `noise` sums a block: a MOS
device whose gate is a VM gate net is a pair device, one whose gate is a slice's tail line a tail,
each rppd a source resistor, the other MOS devices logic. At 860 MHz, the penalty's worst point
(noise run folders of the clean-clone run at `d2a7ce3`, extracted VM):

| corner | pair devices | tails | source resistors | logic | VM | polyphase | NF penalty |
|---|---|---|---|---|---|---|---|
| tt | 0.093 | 0.290 | 0.215 | 0.000 | 0.598 | 0.129 | 2.45 dB |
| ss_cold | 0.092 | 0.387 | 0.235 | 0.000 | 0.714 | 0.129 | 2.73 dB |
| ss_hot | 0.099 | 0.281 | 0.222 | 0.000 | 0.602 | 0.114 | 2.42 dB |
| ff_cold | 0.094 | 0.316 | 0.214 | 0.000 | 0.624 | 0.158 | 2.60 dB |

At 915 and 960 MHz each share is within 0.02 of these. The devices are 1008 pair fingers, 1008 tail
fingers, 252 resistors and 348 logic devices.

**Cause.** The split tails with a resistor between them send each tail's noise to `out`
differentially: the tails give about half of the VM's share (0.28 to 0.39), the source resistors a
third (0.21 to 0.24), the pair devices a sixth (0.09 to 0.10).

**What it says for the redraw.** One tail per pair removes the tails' part only. With everything
else as it is, the shares would sum to about 0.47 at tt and 0.49 at ss_cold with the buffer's 0.03,
an NF penalty of about 1.7 dB at both, still over the 1.6 dB target. The second lever (the polyphase
and the buffer back to their 0.12, a larger gate swing) has to take about 0.05 more, and the new
source resistors, one per pair device with 0.15 to 0.2 V across them, must not add more than the
present degeneration does.

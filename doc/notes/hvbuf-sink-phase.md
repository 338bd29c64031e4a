# hvbuf: a sink driven in phase with x could not follow the polyphase's leading current

**Seen.** With the sink gate coupled from the opposite x through 84-122 fF and biased through
100 kohm (no phase shift at 915 MHz), the sink swung widely (0.65-2.85 mA with 122 fF), but the follower still fell to
0.19-0.20 of its DC at tt (`tap_corners`, schematic, work tree on commit 7a1c030). The minimum came
at ~200 deg of x, near the falling zero crossing, not at the trough.

**Cause.** The polyphase's current leads b by ~39 deg (capacitive branches and the 1.5 pF coupling
caps into the VM gates). A sink current in phase with the trough of x cancels only the in-phase
part, and the follower carries the quadrature part, about 0.63 of the load's peak.

**Fix.** A small bias resistor makes the coupling a high-pass near the carrier: rppd 1u x 1u
(~330 ohm) with ~0.5 pF at the sink gate leads x by 46-50 deg. The follower's minimum rose to
0.52-0.62 of its DC over the four corners. The bias node's time constant is 0.14-0.17 ns. The
resistor's noise raises the buffer's output noise at b from 1.54 to 2.01 nV/sqrt(Hz) (differential,
tt, 915 MHz, scratch .noise with the real `ppf`), against an hvbuf share of 0.08 dB in the last
noise penalty.

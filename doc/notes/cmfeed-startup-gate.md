# cmfeed: with the VM off the feed gate is still 105-178 mV away from its operating point 3 us after power-up

Seen: `benches/blocks/cmfeed_corners.sp` (through `cmfeed_corners.py`), schematic, frozen `lna` netlist, VM
sink 0. vdd and vbp's current are ramped from zero in 1 us. At 3 us `cmg` is 105 mV away at tt and 178 mV
away at ff_cold (ss_hot 18.7 mV, ss_cold 0.8 mV). The limit is 20 mV. Out's common mode is within 3.7 mV at
every corner, and with the 13 mA sink both nodes settle within 1 uV.

Cause: during the ramp out rises ahead of the replica target, and the loop drives the feed fully off
(`cmg` near vdd). With the VM off the feed only has to carry the designed offset of 0.2-0.4 mA. Stage 1
then sees a few millivolts of error, and its output current (gm times a few mV, under 1 uA) slews the
5.4 pF Miller capacitor back at about 0.1 V/us. The loop's crossing is at only 0.25-0.8 MHz in this state.

Fix: not done in this cut. Doubling the bias current and shrinking CC settles `cmg` in 3 us at tt (5.6 mV)
but drops the phase margin with the VM on to 30 deg. Candidates are a clamp that keeps `cmg` below the
level where the feed carries its offset current, or a larger designed offset, which costs supply current.

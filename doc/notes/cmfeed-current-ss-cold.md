# cmfeed: own supply current 0.59 mA at ss_cold with the VM off (limit 0.5 mA)

Seen: `benches/blocks/cmfeed_corners.sp`, ss_cold, schematic, VM sink 0. The cell draws 0.585 mA from vdd.
The feed carries 0.44 mA of that. At tt, ss_hot and ff_cold the cell draws 0.35-0.39 mA.

Cause: the feed's current with the VM off is the designed offset. The replica NMOS (2.3u/0.13u at 1/40 of the
LNA's current) sits 3.3 mV above the LNA's own out DC at tt and 7.2 mV above it at ss_cold. The feed then
supplies the extra NMOS current, about 2 x 30 mS per volt of offset. The offset comes from the replica's
narrow-width threshold shift, which grows at the slow cold corner. A 1.8u replica gives +37 mV and 2.4u
gives -2.7 mV at tt, so the offset is steep in W. A small replica NMOS also mismatches by several mV (not
simulated), which is comparable to the offset.

Fix: not done in this cut. A replica with the LNA's 9 um finger width matches within 0.1 mV at every corner.
It needs 1/8 scaling (0.44 mA) unless the PMOS half is scaled by length instead. An explicit, corner-stable
offset could then be added, for example with a small current into the replica's output.

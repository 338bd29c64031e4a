# hvbuf: the class-A follower cut off in the troughs of the polyphase's current

**Seen.** Block bench `tap_corners` (step 0, 1.5 V peak tap, 915 MHz, real `ppf` with 0.8 pF per VM
gate; schematic, work tree on commit 7a1c030) run on the class-A `hvbuf` (320 um follower over a
2.1 mA sink): the follower's current fell to 0.09 of its DC at ss_cold, 0.14 at ss_hot, 0.16 at tt
and 0.18 at ff_cold. The second harmonic of b was 2.3-3.4% and the large-signal gain sat 1.2-2.1%
below the .ac gain (ss_cold 0.764 against 0.779).

**Cause.** The polyphase draws about 1.9 mA peak per side at step 0, leading b by ~39 deg
(.ac: 3.1 mS at 39 deg from b into the follower's drain, tt). A fixed sink leaves all of that swing
to the follower, whose 2.0-2.1 mA of DC is barely above it.

**Fix.** Class-AB sink (notes on the sink's coupling and phase): follower at 0.52-0.62 of its DC,
second harmonic 0.45-0.74%, gain within 0.19% of .ac at every corner, on 1.53-1.68 mA per side.

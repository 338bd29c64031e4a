# vm layout: common-centroid array

The drawn vm (layout/vm.tcl) places the 126 vm_unit cells in a 14 x 9 array inside one ring of
50 dummy places, with the twelve vm_slice_ctl cells in two rows above the array. Every binary slice
is point-symmetric about the array's centre. The slice-0 units of I and Q take the two centre
places, and the pairs of places nearest the centre go to the smaller slices, alternating between
I and Q. In each unit the straight and crossed devices on one output form one four-finger strip
(sa1, out_p, sb2, out_p, sa1), so M1 and M6 share their drain diffusion, as do M2 and M5 on out_n.
Tail gates and gate pairs reach the units through a band of Metal4 tracks over each unit row, one
track for each ts, tc and gate net, and a Via3 from each unit's Metal3 pin. From the bottom, the
band holds twelve tail tracks, the window where out and vss climb to Metal5, the I pair and the Q
pair between three vss shields, and the other twelve tail tracks. A gate track lies 1.5 um from
its shield and 2.2 um from its partner, and the middle shield lies near the unit's gate channel,
so that the gate pins of I reach down to their pair and those of Q up. Metal5 spines in the left
column of dummies feed I, and spines in the right column feed Q. Each gate track ends at the last
unit of its axis in its row. out_p, out_n and vss leave every unit on Metal5 columns to TopMetal1
bars, out_p above the array and out_n below it, with the out columns 4.2 um from the vss column
and none in the dummy columns. Only the dummy places beside the unit rows hold transistors, two
tail fingers each (section Dummies).

Figures from `signoff run signoff/vm.toml` on the working tree over 1de2c1f (SIGNOFF PASS,
extracted view with parasitics "c"). The per-net capacitances are the sums of the capacitors on
each net in the netlist of `signoff extract signoff/vm.toml vm` from the same layout, whose total
equals vm.wiring_fF.

| Floorplan | Value |
|---|---|
| places | 16 x 11 (126 units, 50 dummy places) |
| unit pitch | 14.8 um x 23.0 um |
| area (vm.area_um2) | 86,817 um2 |
| extracted MOS devices | 2,364 (36 dummies) |
| extracted capacitors | 18,241 |
| wiring capacitance (vm.wiring_fF) | 19,941 fF |
| gi_p, gi_n, gq_p, gq_n | 393, 398, 399, 414 fF |
| between the two sides of a gate pair | 157 fF (I), 155 fF (Q) |
| largest between an I and a Q gate | 2 fF (gi_n, gq_p) |
| out_p, out_n | 848, 847 fF |
| vm_fullscale at tt, ss_cold, ff_cold | 1.757, 1.776, 1.934 mA |

At the 12 mA per side of full code on both axes an out column carries 0.86 mA into its bar, the
current of its nine units. Each out column widens with the current it has gathered, from 0.5 um of
Metal5 where it carries three units or fewer to 1.2 um over the last unit row and on to the bar,
so that it carries about 0.72 mA per um of width wherever it is wider than 0.5 um, as the uniform
1.2 um column did at its bar. out_p widens upwards and out_n downwards, so that the two stay point
symmetric. Each vss column is 1.6 um, one per unit column, and the bars are 4 um of TopMetal1.
Each unit joins each of its columns through two Via3 and two Via4. These widths and via counts
were not checked against the kit's current-density rules, which we did not read.

## Dummies

A dummy place gives the outer units the surroundings of the inner ones, so it holds what a unit
sees across its edge and no more. Beside each unit row, the left and right dummies keep the two
fingers of their tail strip next to the array, with the length, width and pitch of the unit's tail
fingers. An outer tail strip thus sees 0.98 um of field and then poly and diffusion at its own
pitch, as across any inner edge. The top and bottom rows and the corners hold no device, since
their nearest device would lie 19 um from a unit's diffusion, beyond the reach of STI stress and
lithography. Every dummy place keeps its substrate tap, its vss diffusion track over the unit's
length, its Metal3 vss line, its window vias and its Metal5 vss column. The array has no N-well,
so there is no well edge for the dummies to keep.

Before this, each of the 50 dummies held the 16 transistors of a unit with every terminal on vss,
800 of 3,128 extracted MOS devices, with the same capacitor count. Against that layout the gate
nets lost at most 0.2 fF of wiring and the out nets 0.9 fF, and vm_fullscale did not change in
its fifth digit at any of the three corners.

The kit's density rules, run alone on both GDS files with the kit's DRC runner and its density
option (sign-off does not run them on this block), fail the same global minimums before and after,
because the block carries no fill. Activ fell from 11.3% to 8.9% of the block, GatPoly from 4.7%
to 3.6% and Metal1 from 12.1% to 9.9%, against minimums of 35%, 15% and 35%. Metal2 to TopMetal1
did not change, and no maximum is exceeded. The chip's fill has to supply these densities with or
without full dummies, so no dummy place was filled.

## Resistors missing from LVS

Seen: LVS found no rppd in the layout against 252 in the schematic, and reported the resistors
without EXTBlock.

Cause: Magic writes rppd without EXTBlock (111/0). A first cover, grown from the resistor's
GatPoly, held only the heads, because Magic draws the body on the resistor markers alone.

Fix: layout/extblock.py grows the heads' GatPoly and the PolyRes body together by 0.18 um.

## Tail gates apart from their controls

Seen: LVS left the 24 ts and tc nets unmatched, the array side of each holding only tail gates.
Later, with a taller unit, the top row's gq_n track with its 14 gates was left alone.

Cause: the spines of the Q controls ended at the height of the I control row, below the Q row's
wires. After the unit grew, the gate spines ended 0.2 um below the top row's gq_n track.

Fix: the control spines reach their own row of controls, and the gate spines follow the unit
pitch.

## DRC on the resistors and the control wires

Seen: the kit's KLayout deck reported 126 EXTB.b (0.31 um), 24 M4.c1 and 24 V4.c1.

Cause: R1 and R2 on a 0.9 um pitch left their EXTBlocks 0.04 um apart. The Metal4 wires from the
controls ended at the centres of their vias.

Fix: R2 sits 1.2 um below R1, and the wires run 0.3 um past both vias.

## Unequal gate and out loads

Seen: the first clean extraction gave gi_p 1036 fF against 1396 to 1411 fF on the other gate
nets, 486 fF between gi_n and gq_p, and 572 fF between gi_p and gi_n. With out_p and out_n on
neighbouring diffusion tracks, out_p had 1161 fF and out_n 1235 fF.

Cause: the four gate tracks lay side by side in the band, gi_p at its edge and gi_n next to
gq_p, and each unit's gate pins ran its full height. out_n's track lay one pitch further from the
pairs than out_p's.

Fix: the gate pairs sit between vss shields at 0.8 um within a pair, the unit's gate pins stand
next to the pairs and only as high as the band, and the unit grew from 15.0 um to 16.9 um.
out_p and out_n share the first diffusion track, each over its own strip. The next section starts
from this layout.

## Gate and out wiring

Seen: the layout of the section above passed sign-off with 1018 to 1036 fF of wiring on each gate
net, 326 fF and 331 fF between the two sides of the I and Q pairs, 19 fF between gi_n and gq_p,
and 1204 to 1207 fF on out, against the 40 fF and 60 fF that the schematic had assumed. With that
extracted vm, lna_ac at tt (`signoff sim signoff/solsic.toml lna_ac --corner tt` on a scratch copy
of the working tree with the extracted vm configured) gave a least gain of 13.17 dB against
14.26 dB on the schematic, and 15.92 dB against 18.50 dB with the canceller disabled. The layout
was 68,484 um2 with 23,641 fF of wiring.

Cause: most of a gate net's load was side coupling in Metal4, to vss shields 0.22 um away and to
the partner 0.54 um away, along about 2.2 mm of track for each net. The tracks ran from spines
outside the ring of dummies across both dummy columns, and Q's gate pins climbed past the I pair.
On out, each unit's Metal3 riser crossed all 24 tail tracks and both pairs on its way to a window
above the band, and the Metal5 columns were 1.2 um wide over the whole height, dummy columns
included, 1.0 um from vss. About 330 fF of each out net, 2.6 fF a unit, couples it to the pair
sources inside the units, which we put down to the out fingers' Metal1 lying 0.25 um from that of
the sa and sb fingers.

Fix: the gate tracks are 0.2 um wide at the pitches above, each fed from one end by spines inside
the dummy columns and ending at its last unit, and the middle shield near the gate channel keeps
the pins of both axes short. out rises on Metal3 under its own column to a window just above its
diffusion track and crosses the band on Metal5 alone, its columns follow their current and keep
out of the dummy columns and the far dummy row, and a free diffusion track separates out from vss.
The gate pins stand 2.1 um from out and vss, and the tail pins at the unit's edges. The unit grew
from 16.9 um to 23.0 um. The table holds the result.

## DRC on the out columns

Seen: on the way to the layout above, the kit's KLayout deck reported 252 M4.e (Metal4 space
0.24 um over a run of more than 1 um), then 224 M5.c1 (Via4 endcap enclosure) on the out columns,
and after a first pad 140 M5.b (Metal5 notch).

Cause: out first reached its moved column through a 2.5 um Metal4 jog in the window, 0.21 um from
the top shield. The two Via4 of a unit, 0.72 um across with their pads, stood on the narrower out
columns, and the first pad ended 0.2 um below the next row's change of width.

Fix: out rises under its own column with no jog, each unit's window has a Metal5 pad 1.0 um wide
and 0.8 um tall over its Via4, and the window now lies 6 um above the row boundary.

## Open

out still carries about 850 fF of wiring, where 500 fF was aimed for, and the pair strips' own
Metal1 would need another strip layout to go below about 330 fF. Every row of solsic ran on this
extracted vm in the clean-clone run at `b69e1df`, after the polyphase, the buffer's sink and the
inductor were retuned for it (notes `ppf-gate-load`, `vm-out-load`). A gate track fed from one end lags at its far
unit by an estimated 10 ps (about 90 ohm of Metal4 and 250 fF), which no bench has simulated,
since wire resistance is not extracted (parasitics "c"). The antenna rules were not run, and the
density rules only alone (section Dummies).

# Trim search: every .ac recomputes the operating point

**Seen.** The first trim search ran two .ac analyses per code (tap path alone, leak path alone) and
a calibration in every batch; `cancel_915` at tt took 7.4 minutes, most of it in .ac runs of about
6.5 s each. Timing one deck (`build/optest`, tt) showed each `op` or `ac` of the whole core
(1421 MOS devices) takes 4-7 s, always through dynamic gmin stepping, and that an `op` right after
an `alter` of a code pin is no faster than one after `reset`.

**Cause.** ngspice computes the DC operating point afresh for every .ac; the operating point of the
whole core does not converge by plain Newton from its initial guess (the level shifters and the
VM's switch logic), so each one goes through gmin stepping. Options `itl1=400` and `noopiter` did
not help (55 s and 28 s against 29 s for five operating points).

**Fix.** One calibration .ac per divider step (tap source alone: the tap pin phasor and node x),
kept in Python; then one .ac per code with both sources set from it (tap EMF for 1.5 V at the pin,
RX phase against the tap pin), so each code costs one operating point (benches/trim.py).

**Later: CI time.** The clean-clone run at `0827df4` took 45 minutes, most of it in the cancel and
desense benches' operating points: each code point re-reads the circuit after `reset` (about 3 s)
and its operating point falls back to gmin stepping (7 to 9 s unloaded). Plain Newton diverges to
NaN on the whole core (tried with gmin and source stepping off), and an operating point after an
`alter` of the code pins, without `reset`, took 15 s. A `.nodeset` of every node from an operating
point of the same circuit brought one operating point to 2.8 s, but only where the nodeset left out
the code pins and the VM's nodes: nodesets on nets that move with the code sent Newton back to gmin
stepping (5 of 9 codes of a 3 x 3 round). Now each command bench takes one operating point of its
own run (`Env.guess`) and the trim search takes a second one at its linear estimate; the nodesets
cover every node but the code pins and the VM. The trim's first 3 x 3 round also gives the local
gains, and the search jumps to their zero (at most 8 codes), which saved the walk of several rounds.
`cancel_915` at tt (schematic view, `signoff sim` on a copy of the work tree over `f0b2d22`, other
jobs on the machine) took 6.9 minutes in 11 .ac batches with the same code, cancellation and
transient figures as the clean-clone run (36.89 dB, code 59/-12); `cancel_960` at ss_hot took 10.5
minutes in 16 batches against 22, again with the same figures (40.35 dB, code -25/49).

**Later: code pins without reset.** With the extracted array, `reset` re-reads a deck of about 1 MB
(10.8 s of the 14.7 s that one parse and one operating point took, tt, nothing else running). The
trim search now sets the step and code pins with `alter` of their DC sources and keeps `alterparam`
and `reset` out of its batches (`solsic_bench.pin_lines`); `vm_range` does the same. Every block
sets the AC sources it needs, since an altered value stays for the later analyses. One batch of
nine codes from a `cancel_915` run at tt gave the same output phasors to the last printed digit
both ways, in 398 s against 565 s run side by side under a load near 11. `cancel_915` at tt
(`signoff sim ... --samples 0`, extracted vm, copy of the work tree over `1de2c1f` with the buffer's
sink at 26 units) took 14.5 minutes under a load of 6 to 9, picked the same step and code (1, 61,
-13) as the clean-clone run at `b69e1df` and gave 37.87 dB, and `vm_range` at tt gave the same
figures as that run.

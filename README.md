# solsic: UHF RFID receive front end with carrier self-interference cancellation (IHP SG13G2)

solsic is the receive front end of a UHF RFID reader chip (860-960 MHz) in IHP SG13G2, at
transistor level: a differential resistive-feedback LNA, and a canceller that taps the transmitter,
attenuates the tap with a switched capacitive divider, buffers it with an hv source follower, splits
it into I and Q with an RC-CR polyphase and sums a coded current of the opposite phase into the LNA
output through two segmented differential pairs. The VM's DC reaches the LNA output through a
centre-tapped inductor held by a common-mode loop. The divider step and the codes are static pins.
The requirement is the project's *solsic specification* (its binding rows and Definitions, locked in
`signoff/solsic.limits.toml`); the plan is *solsic architecture*, and the review of it is
`doc/design_review.rst`.

**State: corners being closed.** All blocks are transistors (schematic view) and the whole path
cancels at every corner of the lock. The model, the drawn vector modulator, the error budget and the
faults are not built yet. Everything open stands, with its figure and reason, in
[`signoff/pending`](signoff/pending).

## Block diagram

```
 RX port 100R diff --[DC block, coil Q=15, off-core]--> rx_p/n --> LNA (current-reuse halves, Rf) --+--> out_p/n --> next stage
                                                                                                   |    (200 fF || 10k per side)
                                       CMFEED: centre-tapped inductor out_p..out_n, PMOS feed ----+
                                       into its tap, common-mode loop against an LNA replica       ^ coded current, antiphase
 tap_p/n (1.5 V pk/side) --> CDIV (Cs, 5-bit switched shunt caps) --x--> HVBUF (class-AB hv follower) --b-->
                                                        PPF (RC-CR, coupling caps) --gi/gq--> VM (I, Q: sign + 6 bits, 63 units per axis)
 ibias --> BIAS (constant-gm loop for the LNA, ivm, vbh; vbx and vgr from vddh alone) --> VMBIAS (vbnf, vbnh, vcm)
 static pins: sic_en, dstep[4:0], i_sgn i_mag[5:0], q_sgn q_mag[5:0]
```

| cell | file | what it is |
|---|---|---|
| `lna` | `design/lna.sch` | NMOS and PMOS common-source halves, Rf 0.75 kohm, 1.06 pF shunt at rx for the match |
| `cmfeed` | `design/cmfeed.sch` | inductor3 (w 15 um, d 460 um, 8 turns; 29 nH differential by `design/inductor3.spice`), 3000 um PMOS feed into its tap, two-stage loop |
| `cdiv` | `design/cdiv.sch` | Cs 0.9 pF, shunt C0 plus binary caps (unit 790 fF) through hv NMOS switches, level shifters on the vgr rail |
| `hvbuf` | `design/hvbuf.sch` | hv NMOS follower (520 um), sink of 17 units with its gate AC-coupled from the opposite x |
| `ppf` | `design/ppf.sch` | RC-CR polyphase (604 ohm, 290 fF), 2 pF coupling caps, 20 kohm bias resistors to vcm |
| `vm` | `design/vm.sch` (+ `vm_unit`, `vm_slice_ctl`) | 2 axes x 63 unit cells, straight and crossed pairs with split tails and 3.9 kohm degeneration |
| `bias` | `design/bias.sch` (+ `bias_hv`) | constant-gm loop on LNA replicas against an rppd (vbp), ivm and vbh from ibias, vbx and vgr from vddh |
| `vmbias` | `design/vmbias.sch` | replicas of the VM unit for vbnf, vbnh and vcm |
| core | `design/solsic_core.spice` | hand-written level above the cells, with the ports of the architecture |

## Results

RESULTS_TABLE

## Run it

The project needs `signoff`, the project's sign-off tool (installed on the design machines; `signoff
help`), ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
**SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

```
make          # netlists from the xschem sources, then the whole circuit at tt, 915 MHz: trim search, transient, cancellation
make test     # the tests of the measurement code
make check    # what CI runs (.ci/run): netlists, tests, then signoff run on every configuration in signoff/
```

RUN_TIME

## Layout of the repository

- `design/` leaf cells (`*.sch`, `*.sym`), `solsic_core.spice`, the inductor's lumped model
  `inductor3.spice`, off-core models in `design/offcore/`
- `benches/` the signoff benches (plain decks and command benches), the shared harness
  (`harness.inc`), and the block benches used while designing (`benches/blocks/`, outside signoff)
- `signoff/` the configuration, the locked limits copy, `pending`
- `tests/` tests of the measurement code (`tests/cases/` their inputs)
- `doc/design_review.rst` the review table; `doc/notes/` each design failure met (seen, cause, fix)

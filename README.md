# solsic — UHF RFID receive front end with carrier self-interference cancellation (IHP SG13G2)

solsic is the receive front end of a UHF RFID reader chip (860-960 MHz) in IHP SG13G2, at
transistor level: a differential resistive-feedback LNA, and a canceller that taps the
transmitter, attenuates the tap with a switched capacitive divider, buffers it with an hv source
follower, splits it into I and Q with an RC-CR polyphase and sums a coded current of the opposite
phase into the LNA output through two segmented differential pairs. The divider step and the
codes are static pins; the specification is `../shared/specification.md` of the project, the plan
its architecture.

**State: first cut.** All six blocks exist as transistors and the whole path cancels at every
corner of the lock; several locked rows are still missed and the model, the drawn vector
modulator, the error budget and the faults are not built. Everything open stands, with its
figure and reason, in [`signoff/pending`](signoff/pending).

## Block diagram

```
 RX port 100R diff --[DC block, coil Q=15, off-core]--> rx_p/n --> LNA (two current-reuse halves) --+--> out_p/n --> next stage
                                                          (shunt feedback Rf; VM DC feed)          ^    (200 fF || 10k per side)
                                                                                                   | coded current, antiphase
 tap_p/n (1.5 V pk/side) --> CDIV (Cs, 5-bit switched shunt caps) --x--> HVBUF (hv follower) --b-->  |
                                                                         PPF (RC-CR, coupling caps) --gi/gq--> VM (I, Q: sign + 6 bits,
                                                                                                              63 units per axis)
 ibias --> BIAS --> vbp vbf vbnf vbnh vcm vbh (lv mirrors), vbx vgr (from vddh alone)
 static pins: sic_en, dstep[4:0], i_sgn i_mag[5:0], q_sgn q_mag[5:0]
```

| cell | file | what it is |
|---|---|---|
| `lna` | `design/lna.sch` | NMOS+PMOS common-source halves, Rf 490 ohm, G_m 47 mS, 3.5 mA per side; the VM's 13 mA DC feed per side |
| `cdiv` | `design/cdiv.sch` | Cs 0.9 pF, shunt C0 plus binary caps through hv NMOS switches, level shifters on the vgr rail |
| `hvbuf` | `design/hvbuf.sch` | hv NMOS source follower, 2.1 mA per side, hv sink off with `sic_en` |
| `ppf` | `design/ppf.sch` | RC-CR polyphase (604 ohm, 290 fF), 1.5 pF coupling caps, 20 kohm bias resistors to vcm |
| `vm` | `design/vm.sch` (+ `vm_unit`, `vm_slice_ctl`) | 2 axes x 63 unit cells, straight and crossed pairs with split tails and degeneration, tails switched at their gates |
| `bias` | `design/bias.sch` (+ `bias_hv`) | replica references from the 100 uA `ibias`; vbx and vgr from vddh alone |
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
make check    # what CI runs (.ci/run): netlists from source, then signoff run on every configuration in signoff/
```

RUNTIME_LINE

## Layout of the repository

- `design/` leaf cells (`*.sch`, `*.sym`), `solsic_core.spice`, off-core models in `design/offcore/`
- `benches/` the signoff benches (plain decks and command benches), the shared harness
  (`harness.inc`: RX port, tap sources, bias current, next stage's load, static pins) and the block
  benches used while designing (`benches/blocks/`, run at tt outside signoff)
- `signoff/` the configuration, the locked limits copy, `pending`
- `docs/review.md` each design-review finding and the bench that shows it; `docs/notes/` each design
  failure met (seen, cause, fix); `doc/design_review.rst` the second review's cases that held

# solsic — UHF RFID receive front end with carrier self-interference cancellation (IHP SG13G2)

solsic is the receive front end of a UHF RFID reader chip (860-960 MHz) in IHP SG13G2, at
transistor level: a differential resistive-feedback LNA, and a canceller that taps the
transmitter, attenuates the tap with a switched capacitive divider, buffers it with an hv source
follower, splits it into I and Q with an RC-CR polyphase and sums a coded current of the opposite
phase into the LNA output through two segmented differential pairs. The divider step and the
codes are static pins. The requirement is the project's *solsic specification* (its binding rows
and Definitions, locked in `signoff/solsic.limits.toml`); the plan is *solsic architecture*, and the
faults found in it are *Design review of the plan* (R1..R11).

**State: first cut.** All six blocks exist as transistors and the whole path meets the locked
cancellation rows at every corner of the lock (best of transient and .ac, as the Definitions
take it); the transient part alone still misses at the slow corners, and several locked rows are still missed and the model, the drawn vector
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

Sizes below are the schematics'; G_m and the currents are from the block benches at tt
(`benches/blocks/lna_tt.sp`, `tap_tt.sp`, `vm_tt.sp`, run on the schematics of commit `a951572`).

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

Figures from `signoff run signoff/solsic.toml` as `.ci/run` ran it on a clean clone at commit
`cddfdbf`, repeated at `94ca58b` and `ee6c291` with every value the same (schematic netlists of the six cells; every corner of the lock: tt, ss_cold, ss_hot,
ff_cold; five fixed-seed mismatch samples at tt for `cancel_915_mismatch`). "tt" is the typical
corner, "worst corner" the least (for a minimum) or greatest (for a maximum) value over the corners.
Verdict at `94ca58b` and `ee6c291`: SIGNOFF OPEN (every miss, and the `tool:` row of the locked goal
`area.core_um2`, listed in `signoff/pending`). Rows marked "(project)" are the project's own: the met row at tt, the two rows of the
second review's case 1 and the transient parts of the cancellation (design-review R4).

| row | figure | limit | tt | worst corner | state |
|---|---|---|---|---|---|
| cancel_860 | `cancel_860.cancel_db` | ≥ 25 dB | 42.38 | 33.78 (ss_cold) | met |
| cancel_915 | `cancel_915.cancel_db` | ≥ 25 dB | 38.34 | 36.35 (ss_hot) | met |
| cancel_960 | `cancel_960.cancel_db` | ≥ 25 dB | 41.18 | 37.63 (ss_cold) | met |
| cancel_915_mismatch | `cancel_915.cancel_db` | ≥ 25 dB | — | 36.35 (tt sample 3) | met |
| model_sweep | `model_sweep.min_cancel_db` | ≥ 25 dB | — | — | not built (pending) |
| lna_gain | `lna_ac.gain_min_db` | ≥ 12 dB | 11.81 | 8.945 (ss_hot) | missed (pending) |
| lna_stability | `lna_stb.phase_margin_deg` | ≥ 45 deg | 116.3 | 115.7 (ss_hot) | met |
| startup | `startup.max_error_mv` | ≤ 20 mV | 7.325 | 8.738 (ss_hot) | met |
| nf_penalty | `noise.nf_penalty_db` | ≤ 2 dB | 2.78 | 3.305 (ss_hot) | missed (pending) |
| desense | `desense.desense_db` | ≤ 1 dB | 0.6812 | 1.39 (ss_hot) | missed (pending) |
| ratings_lv | `ratings.lv_peak_v` | ≤ 1.5 V | 1.201 | 1.323 (ff_cold) | met |
| ratings_hv | `ratings.hv_peak_v` | ≤ 3.6 V | 3.3 | 3.6 (ff_cold) | met |
| power | `power.total_mw` | ≤ 60 mW | 51.56 | 51.56 (tt) | met |
| model_gain | `model_agree.gain_err_db` | ≤ 0.25 dB | — | — | not built (pending) |
| model_phase | `model_agree.phase_err_deg` | ≤ 1.5 deg | — | — | not built (pending) |
| cancel_860_stretch | `cancel_860.cancel_db` | ≥ 32 dB (stretch) | 42.38 | 42.38 (tt) | met |
| cancel_915_stretch | `cancel_915.cancel_db` | ≥ 32 dB (stretch) | 38.34 | 38.34 (tt) | met |
| cancel_960_stretch | `cancel_960.cancel_db` | ≥ 32 dB (stretch) | 41.18 | 41.18 (tt) | met |
| nf_penalty_stretch | `noise.nf_penalty_db` | ≤ 1 dB (stretch) | 2.78 | 3.305 (ss_hot) | missed (stretch, gates nothing) |
| area_reported (project) | `area.core_um2` | reported um2 | 251667 | same at every corner | reported (goal) |
| cancel_915_typical (project) | `cancel_915.cancel_db` | ≥ 25 dB | 38.34 | 38.34 (tt) | met |
| vm_coverage (project) | `vm_range.coverage_db` | ≥ 0 dB | 1.154 | -1.253 (ff_cold) | missed (pending) |
| vm_twofold (project) | `vm_range.twofold_ratio` | ≥ 1  | 1.067 | 0.9095 (ss_cold) | missed (pending) |
| cancel_860_transient (project) | `cancel_860.cancel_tran_db` | ≥ 25 dB | 32.85 | 22.95 (ss_hot) | missed (pending) |
| cancel_915_transient (project) | `cancel_915.cancel_tran_db` | ≥ 25 dB | 36.12 | 16.9 (ss_hot) | missed (pending) |
| cancel_960_transient (project) | `cancel_960.cancel_tran_db` | ≥ 25 dB | 38.93 | 17.52 (ss_hot) | missed (pending) |

The cancel rows take the best of the transient at the selected code and .ac at +-1 LSB on each axis
(Definitions); their transient parts alone are the `_transient` rows, which miss at the slow
corners. `ratings_hv` meets its 3.6 V limit with no margin at ff_cold: the largest voltage is the
buffer supply itself, across the follower's drain (at vddh = 3.6 V) and its bulk (vss); off the
rails the hv devices stay at 3.16 V (block bench). The cancel benches print the code and step they ran (tt: 860 MHz step 2, code
(-61, -58); 915 MHz step 1, (57, -30); 960 MHz step 1, (-7, 61)).


## Run it

The project needs `signoff`, the project's sign-off tool (installed on the design machines; `signoff
help`), ngspice 45, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
**SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

```
make          # netlists from the xschem sources, then the whole circuit at tt, 915 MHz: trim search, transient, cancellation
make check    # what CI runs (.ci/run): netlists from source, then signoff run on every configuration in signoff/
```

`make check` took 34 to 40 minutes on 8 cores (`.ci/run` on a clean clone at commits `94ca58b` and
`ee6c291`: 240 to 280 CPU minutes, the cancel and desense trim searches most of it), above the
30 minutes CI aims at; `make` alone takes about 8 minutes.

## Layout of the repository

- `design/` leaf cells (`*.sch`, `*.sym`), `solsic_core.spice`, off-core models in `design/offcore/`
- `benches/` the signoff benches (plain decks and command benches), the shared harness
  (`harness.inc`: RX port, tap sources, bias current, next stage's load, static pins) and the block
  benches used while designing (`benches/blocks/`, run at tt outside signoff)
- `signoff/` the configuration, the locked limits copy, `pending`
- `docs/review.md` each design-review finding and the bench that shows it; `docs/notes/` each design
  failure met (seen, cause, fix); `doc/design_review.rst` the second review's cases that held

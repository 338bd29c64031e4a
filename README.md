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

**State: the vector modulator drawn.** All blocks are transistors, and the vector modulator is
drawn (`layout/vm.tcl`), checked (DRC, LVS, extraction in `signoff/vm.toml`) and simulated from its
extraction in every row of `signoff/solsic.toml`; the other blocks are schematics. The whole path
cancels at every corner of the lock, and every locked row but the NF penalty is met. The error budget
(`doc/error-budget.md`) reaches its 27 dB with two items over their allowances. The real-number model holds the LNA's gain,
compression and noise and the canceller path with its large-signal term and its code selection,
agrees with the transistors at every corner, and picks the step and code of every cancellation
figure. The datasheet is `doc/datasheet.md`.
The planted faults (two in circuits, one of them caught by the model's agreement, and one in the
layout) are caught.
Everything open stands, with its figure and reason, in [`signoff/pending`](signoff/pending).

![the drawn vector modulator](doc/vm_layout.png)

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
| `cmfeed` | `design/cmfeed.sch` | inductor3 (w 15 um, d 430 um, 7 turns; 21.1 nH differential by `design/inductor3.spice`), 3000 um PMOS feed into its tap, two-stage loop |
| `cdiv` | `design/cdiv.sch` | Cs 0.9 pF, shunt C0 plus binary caps (unit 790 fF) through hv NMOS switches, level shifters on the vgr rail |
| `hvbuf` | `design/hvbuf.sch` | hv NMOS follower (520 um), sink of 28 units with its gate AC-coupled (12u cap) from the opposite x |
| `ppf` | `design/ppf.sch` | RC-CR polyphase (402 ohm, 435 fF), 3 pF coupling caps, 20 kohm bias resistors to vcm |
| `vm` | `design/vm.sch` (+ `vm_unit`, `vm_slice_ctl`), drawn by `layout/vm.tcl` | 2 axes x 63 unit cells, straight and crossed pairs with split tails and 3.9 kohm degeneration; drawn as a common-centroid array with a ring of dummies, simulated in every row from its extraction |
| `bias` | `design/bias.sch` (+ `bias_hv`) | constant-gm loop on LNA replicas against an rppd (vbp), ivm and vbh from ibias, vbx and vgr from vddh |
| `vmbias` | `design/vmbias.sch` | PMOS mirror (L 2 um) from ivm into replicas of the VM unit for vbnf and vbnh, and vcm over a 48u diode |
| core | `design/solsic_core.spice` | hand-written level above the cells, with the ports of the architecture |

## Results

Figures from `.ci/run` on a clean clone at commit `d2a7ce3` (`signoff run signoff/solsic.toml`; the
vector modulator from its extraction, capacitance only, every other block from its schematic;
corners tt, ss_cold, ss_hot, ff_cold of the lock; five fixed-seed mismatch samples at tt for
`cancel_915_mismatch`). Verdict: SIGNOFF OPEN, with the misses listed in `signoff/pending`; both
planted circuit faults were caught. `signoff run signoff/vm.toml` in the same run: SIGNOFF PASS (DRC,
LVS, extraction, the array's row and the planted layout fault). "Worst corner" is the least value
for a minimum and the greatest for a maximum. Rows marked "(project)" are the project's own. The
three NF rows (nf_penalty, nf_penalty_stretch, nf_lna) take the RX source at the corner's
temperature, not the standard 290 K.

| row | figure | limit | tt | worst corner | state |
|---|---|---|---|---|---|
| cancel_860 | `cancel_860.cancel_db` | >= 25 dB | 36.90 | 36.90 (tt) | met |
| cancel_915 | `cancel_915.cancel_db` | >= 25 dB | 36.20 | 35.16 (ss_cold) | met |
| cancel_960 | `cancel_960.cancel_db` | >= 25 dB | 51.61 | 39.95 (ss_cold) | met |
| cancel_915_typical | `cancel_915.cancel_db` | >= 25 dB | 36.20 | | met |
| cancel_915_mismatch | `cancel_915.cancel_db` | >= 25 dB | | 35.51 (tt sample 4) | met |
| model_sweep | `model_sweep.min_cancel_db` | >= 25 dB | 37.84 | 36.82 (ss_cold) | met |
| lna_gain | `lna_ac.gain_min_db` | >= 12 dB | 14.79 | 14.69 (ff_cold) | met |
| lna_stability | `lna_stb.phase_margin_deg` | >= 45 deg | 70.26 | 59.90 (ff_cold) | met |
| startup | `startup.max_error_mv` | <= 20 mV | 11.58 | 13.19 (ss_hot) | met |
| nf_penalty | `noise.nf_penalty_db` | <= 2 dB | 2.453 | 2.732 (ss_cold) | missed (pending) |
| desense | `desense.desense_db` | <= 1 dB | 0.089 | 0.089 (tt) | met |
| ratings_lv | `ratings.lv_peak_v` | <= 1.5 V | 1.206 | 1.327 (ff_cold) | met |
| ratings_hv | `ratings.hv_peak_v` | <= 3.6 V | 3.3 | 3.6 (ff_cold) | met |
| power | `power.total_mw` | <= 60 mW | 52.90 | | met |
| model_gain | `model_agree.gain_err_db` | <= 0.25 dB | 0.031 | 0.039 (ss_hot) | met |
| model_phase | `model_agree.phase_err_deg` | <= 1.5 deg | 0.233 | 0.255 (ff_cold) | met |
| cancel_*_stretch | `cancel_*.cancel_db` | >= 32 dB (stretch) | 36.20-51.61 | | met |
| nf_penalty_stretch | `noise.nf_penalty_db` | <= 1 dB (stretch) | 2.453 | 2.732 (ss_cold) | missed (gates nothing) |
| area | `area.core_um2` | reported | 770,041 um2 | | reported |
| nf_lna (project) | `noise.nf_lna_db` | <= 4 dB | 2.929 | 2.993 (ss_hot) | met |
| vm_coverage (project) | `vm_range.coverage_db` | >= 0 dB | 1.345 | 0.672 (ss_hot) | met |
| vm_twofold (project) | `vm_range.twofold_ratio` | >= 1 | 1.268 | 1.091 (ss_cold) | met |
| vm_margins (project) | `vm_margins.vm_margin_least_mv` | >= 50 mV | 86.7 | 54.5 (ss_hot) | met |
| path_large_signal (project) | `path_gain.path_ls_error_pct` | <= 1 % | 1.24 | 1.47 (ff_cold) | missed (pending) |
| cancel_860_transient (project) | `cancel_860.cancel_tran_db` | >= 25 dB | 36.90 | 31.85 (ff_cold) | met |
| cancel_915_transient (project) | `cancel_915.cancel_tran_db` | >= 25 dB | 33.64 | 33.64 (tt) | met |
| cancel_960_transient (project) | `cancel_960.cancel_tran_db` | >= 25 dB | 51.61 | 39.95 (ss_cold) | met |
| powerup_ratings_lv (project) | `powerup.powerup_lv_max_v` | <= 1.5 V | 1.462 | 1.556 (ss_cold) | missed (pending) |
| powerup_ratings_hv (project) | `powerup.powerup_hv_max_v` | <= 3.6 V | 3.3 | 3.6 (ff_cold) | met |
| vm_fullscale (`vm.toml`) | `vm_fullscale.fullscale_ma` | 1.5-2.2 mA | 1.757 | 1.934 (ff_cold) | met |

Figures of the same run that no row bounds, per corner tt / ss_cold / ss_hot / ff_cold:

| figure | value |
|---|---|
| Norton current per side at -20 dBm (`lna_ac.i_norton_ma`) | 1.675 / 1.568 / 1.545 / 1.768 mA |
| gain with the canceller disabled (`lna_ac.gain_dis_min_db`) | 18.00 / 18.25 / 17.99 / 17.78 dB |
| gain step from disabled to code 0 (the larger of the steps to code 0 and to full code, `lna_ac.gain_step_db`) | 4.71 / 3.79 / 4.61 / 4.43 dB |
| S11, worst in band (`lna_ac.s11_max_db`) | -8.6 / -7.4 / -7.7 / -9.5 dB |
| noise shares of the VM / polyphase / buffer (`noise.share_*`) | 0.60 / 0.71 / 0.60 / 0.62; 0.13 / 0.13 / 0.11 / 0.16; 0.03 at every corner |
| follower's least current over its DC, step 0 (`ratings.hvbuf_imin_ratio`) | 0.57 / 0.49 / 0.46 / 0.64 |
| VM tail per axis (`vm_range.tail_per_axis_ma`) | 12.04 / 11.48 / 11.55 / 12.76 mA |
| VM gate load from code 0 to full (`vm_range.gate_load_pct`, `_deg`) | 3.1 / 3.3 / 3.3 / 2.9 %, 0.05 / 0.13 / 0.10 / 0.02 deg |
| VM pair / tail margin at code 0 and full code (`vm_margins`) | pair 86.7 / 159.0 / 124.6 / 75.7 mV and 109.6 / 176.7 / 150.5 / 94.4 mV, tail 184.2 / 227.1 / 144.5 / 206.5 mV and 102.1 / 152.4 / 54.5 / 130.2 mV |
| path gain at the full tap against .ac, full code, step 0 (`path_gain.path_ls_change_pct`, `_phase_deg`) | -1.23 / -1.18 / -1.18 / -1.45 %, -0.04 / -0.16 / -0.20 / 0.13 deg |
| leak at code 0, transient against .ac at 915 MHz (`cancel_915.leak_ls_change_pct`) | -3.8 / -2.1 / -2.5 / -6.1 % |
| idle currents from vdd / vddh (`startup.idd_idle_ma`, `iddh_idle_ma`) | 28.6 / 26.6 / 27.6 / 29.9 mA, 5.6 / 4.8 / 4.8 / 6.3 mA |

The model, characterised in each cancel and desense run at its own corner and sample, picks the
step and code at the carrier's level. The cancel rows take the best of the transient at that code
and .ac at +-1 LSB on each axis; the `_transient` rows hold the transient part alone, read once the
output has stopped moving between the last two windows (by 3% of itself, or at the code by 0.1% of
the reference's carrier; 8 periods read over 3 at code 0, 16 over 4 at the code or, once, 32), the
larger residue of the two counting (notes `cancel-model-pick`, `model-large-signal`). A null that
deep is known only to that bound: the 0.52 mV residue of cancel_960 at tt (51.6 dB) could still move
by 0.2 mV, which spans about 49 to 56 dB. Their
transients step at 1/40 of a carrier period, which reads the transient part low (note
`cancel-transient-step`). The area counts the DC path's inductor (with its keep-out) outside the
layout factor of 3 that the device area takes; the drawn array alone is 86,817 um2 (`vm.area_um2`).

## The model

`model/solsic_model.sv` is real-number SystemVerilog with real-valued ports. From the static pins, the
RX port's EMF and the tap pins, as phasors at the carrier, it gives the differential LNA output and
the LNA's noise figure (RX source at the corner's temperature, not the standard 290 K)

    out = H e + G K t,   H = H0 (1 + h_I m_I / 63 + h_Q m_Q / 63) (1 + c_N |e|^2), or H_off (1 + c_N |e|^2) disabled
    G(step, code) = [F + A_I (1 + c m_Q / 63) + A_Q (1 + c m_I / 63)] R,   1/R = 1 + sum of d_k over the divider's set bits
    A_x = m_x u_x,s (1 + b_x,s m_x / 63),   K = 1 + c_P |t R|^2

with m the magnitude and s the sign of each axis's code. H is the LNA's output per RX EMF, which the
VM's output conductance changes with the code. F is the canceller's feed-through at code 0, u the
gain per LSB of each axis and sign, b the term that grows with the axis's own code (its gate load
and `out`'s load), c that of the other axis (one value for like signs, one for unlike), and d_k the
divider's bit k as a change of 1/R. c_N and c_P are the odd-order terms of the LNA's current and of
the path at the carrier's level, the latter in the swing that the step passes. Its code selection
takes the most attenuating step at which the code that nulls the leak at these large-signal gains
lies within full scale, then walks to the nearest code by the whole model.

`model/characterise.py` fits the parameters at each point of 860-960 MHz in 5 MHz steps from one
ngspice run of the whole core at the corner and sample being judged (eleven codes at step 0, the five
divider bits alone, the LNA at three codes and disabled: twenty operating points), and the
large-signal and noise terms from two short block decks (`model/blocks.inc`): the LNA and the path
each drive an `out` held at the core's operating point, the VM as one unit of each axis with m = 63
and the drawn array's gate wiring, one transient of 8 periods at 860 and at 960 MHz at the cancel
benches' levels against `.ac`, and `.noise` of the LNA's held current (note `model-large-signal`). It
writes the table that the model reads (`NAME FREQ RE IM` a line). The model interpolates between the
points and fails on a missing, unknown or unreadable line.

The bench `model_agree` characterises at its corner, runs .ac at twelve codes that the fit does not
use (steps 0 to 31, all four quadrants) and compares the model at 860, 915 and 960 MHz. The bench
`model_sweep` characterises at its corner and lets the model pick the step and code for each of the
96 cases of the Definitions. The cancel and desense benches characterise in their own runs and take
the model's step and code; at tt it picked the trim search's own step and code for all three cancel
benches (`make trim`, note `cancel-model-pick`). `make sweeps` runs the model's sweeps that are too long for CI at tt (every code at every step, the
large-signal curves, and the band in 5 MHz steps over 36 phases and four powers) and records them,
misses too, in `doc/model-sweeps.md`. `make model` builds `build/model/solsic_model.vvp`, which `vvp -n
build/model/solsic_model.vvp +params=FILE +cases=FILE` runs on a list of cases (the kinds of line are
in `model/solsic_model_run.sv`).

## Run it

The project needs `signoff`, the project's sign-off tool (installed on the design machines; `signoff
help`), ngspice 45, xschem, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Icarus
Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
**SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

```
make          # netlists from the xschem sources and the drawn vm, then the whole circuit at tt, 915 MHz: model pick, transient, cancellation
make test     # the tests of the measurement code and the model
make model    # the canceller model compiled in Icarus
make trim     # the three cancel benches at tt with the model's pick, then with the trim search that it replaced
make plots    # the datasheet's plots from the last signoff run (matplotlib; LABEL names the run)
make sweeps   # the model's long sweeps at tt into doc/model-sweeps.md (LABEL names the run)
make layout   # the drawn vm: Magic draws build/layout/vm.gds from layout/vm.tcl, KLayout's Python adds the resistors' EXTBlock
make check    # what CI runs (.ci/run): netlists, layout, tests, then signoff run on every configuration in signoff/
```

`make check` took 29 minutes on 8 cores and 180 CPU-minutes (`.ci/run` on a clean clone at commit
`d2a7ce3`, 1728 s, user time from `time`, with `make sweeps` of about 6 CPU-minutes beside it for a
while), against 281 at `a0f9c2d` and 428 at `0253109`. That is within the 200 CPU-minutes, with no
bench run over 8 minutes, that let CI land in 120 minutes on a 2-core machine. The table gives each
bench's minutes from its run folders (first deck written to last log closed, one ngspice thread a
run, so about its CPU time); the command benches' logs give each deck's CPU seconds.

| bench | runs | minutes in all | longest run |
|---|---|---|---|
| cancel_915 | 9 (4 corners, 5 samples) | 37.5 | 5.5 (tt sample 5) |
| desense | 4 | 22.2 | 6.0 (ff_cold) |
| powerup | 4 | 20.2 | 5.2 (ss_hot) |
| cancel_960 | 4 | 17.5 | 5.1 (ff_cold) |
| cancel_860 | 4 | 14.4 | 4.1 (ff_cold) |
| ratings | 4 | 11.1 | 3.1 (ff_cold) |
| model_agree | 4, and 4 more for the model's planted fault | 10.6 and 9.5 | 4.1 (ff_cold) |
| model_sweep | 4 | 7.5 | 2.4 (ff_cold) |
| path_gain | 4 | 7.2 | 1.9 (tt) |
| lna_stb | 4, and 4 more for the planted loop fault | 6.7 and 5.4 | 2.8 (ss_cold) |
| lna_ac, startup, noise, vm_range, vm_margins, power | 4 each (power 1) | 4.6, 4.3, 3.6, 3.3, 2.7, 1.3 | 1.3 (lna_ac at ss_cold, power) |

Of the decks, the model's characterisation of the whole core took 37 CPU-minutes (33 runs of twenty
operating points), the operating-point guesses 17 (65 decks), the cancel transients at the code 16
(twice as long in 3 of the 17 cancel runs) and power-up's two ramps 19. At three mismatch samples
Newton fails under KLU and those runs take the default solver (note `klu-newton-mismatch`).

## Layout of the repository

- `design/` leaf cells (`*.sch`, `*.sym`), `solsic_core.spice`, the inductor's lumped model
  `inductor3.spice`, off-core models in `design/offcore/`
- `benches/` the signoff benches (plain decks and command benches), the shared harness
  (`harness.inc`), and the block benches used while designing (`benches/blocks/`, outside signoff)
- `layout/` the Magic Tcl script of the drawn `vm`, the GDS step and the layout plot's generator
- `signoff/` the configurations (`solsic.toml` for the specification's rows, `vm.toml` for the drawn
  array's DRC, LVS, extraction and its own row), the locked limits copy, `pending`
- `model/` the real-number model, its Icarus runner and its characterisation
- `tests/` tests of the measurement code and the model (`tests/cases/` their inputs)
- `doc/datasheet.md` the datasheet, its plots and their generator `doc/plots.py`;
  `doc/design_review.rst` the review table; `doc/error-budget.md` the cancellation error budget;
  `doc/notes/` each design failure met (seen, cause, fix)
- `tests/faults/` the planted faults' patches (two in circuits, one in the layout)

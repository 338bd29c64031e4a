# Design review table

Each finding of the design review of the plan (R1..R11, *Design review of the plan*) and of
the second review (S1, from the issue "cases from a second review of the plan"), the bench and
figure that show it, and its state. Figures: `signoff run` of `.ci/run` on a clean clone at commit `cddfdbf`, per corner tt / ss_cold / ss_hot / ff_cold unless one corner is named.

| finding | what shows it | figure now | state |
|---|---|---|---|
| R1 VM sized for the Norton current, not the matched-port current | `lna_ac.i_norton_ma` (out AC-shorted, source and coil attached); `vm_range.tail_per_axis_ma`; the cancel rows | i_N 2.14 / 1.90 / 1.62 / 2.78 mA; tail per axis 12.2 / 10.6 / 9.7 / 13.4 mA | held at tt (tail 5.7 x i_N); the cancel rows are met at every corner on their .ac part; coverage at ff_cold is S1 |
| R2 VM stack under VCM; tails without series switches | `startup.vm_pair_margin_*_mv`, `startup.vm_tail_margin_*_mv` (PSP vds - vdsat of the 1-unit slices, code 0 and full code) | pairs >= 255 mV everywhere; tails 137 / 122 / 77 / 172 mV at code 0, 68 / 65 / 14 / 105 mV at full code | held at DC, thin at ss_hot full code (14 mV before the signal swing): open for the corners issue |
| R3 sign by steering the tail between a straight and a crossed pair | the cancel rows: the three interference phases put the selected code in different quadrants | tt codes (step, i, q): 860 (2, -61, -58), 915 (1, 57, -30), 960 (1, -7, 61) | held |
| R4 follower clipping hidden by the best-of figure | `cancel_*.cancel_tran_db` and the project rows `cancel_*_transient`; `startup.buffer_out_dc_v` | transient part 860 / 915 / 960 MHz at tt 32.9 / 36.1 / 38.9 dB; ss_hot 23.0 / 16.9 / 17.5 dB; b DC 1.24 / 1.07 / 1.10 / 1.41 V | open at ss_cold and ss_hot: transient part far below .ac (docs/notes/cancel-transient-slow.md) |
| R5 VBX with the canceller disabled | `ratings.hv_peak_disabled_v` | hv peak disabled 3.3 / 3.0 / 3.0 / 3.6 V (vddh itself, across the follower's drain and bulk); lv peak disabled 1.20 / 1.08 / 1.08 / 1.32 V | held (ratings rows met) |
| R6 hv switch gates on a rail below vddh; off drains biased positive | `ratings.hv_peak_step0_v`, `ratings.hv_peak_step31_v` at ff_cold | hv peak at ff_cold 3.6 V at step 0 and step 31 (rail-tied: the follower's drain at vddh over its bulk at vss); off rail-tied, 3.16 V at vddh 3.6 V (`benches/blocks/tap_tt.sp`, tt models) | held |
| R7 LNA unchanged by `sic_en` and code | `lna_ac.gain_step_db` (plan: <= 0.2 dB) | 2.52 / 2.94 / 3.46 / 1.62 dB | open: the VM's drains and its DC feed load `out` (docs/notes/core-lna-load.md) |
| R8 noise ahead of the VM gates; each block's share | `noise.share_*_db`, `noise.nf_lna_*_db`, `noise.nf_penalty_db` | penalty 2.78 / 3.24 / 3.31 / 2.15 dB; at tt (960 MHz) vm 1.74, lna cell (its DC feed) 0.83, ppf 0.65, hvbuf 0.08 dB; LNA NF at 915 MHz 3.21 / 3.21 / 3.52 / 3.05 dB | open: nf_penalty missed; the split tails and the DC feed dominate (docs/notes/noise-penalty.md) |
| R9 twofold margin at the stronger axis; compression | `vm_range.twofold_ratio` (row vm_twofold), `cancel_*.cancel_tran_db`; `model_agree` comes with the model | twofold ratio 1.07 / 0.91 / 0.99 / 0.97 | open: vm_twofold missed at three corners (pending) |
| R10 error budget and divider coverage | divider range and largest step (`benches/blocks/tap_tt.sp`, tt: 21.54 dB, 2.33 dB); `model_sweep` and `docs/error-budget.md` | not built | coming with the model and before layout (pending: model_sweep, error-budget) |
| R11 VM gate load with code | `vm_range.gate_load_pct`, `vm_range.gate_load_deg` (v(g)/v(b) at 915 MHz, code 0 against full code) | 2.1 % and 0.25 deg at tt (1.5-2.4 % and 0.25-0.37 deg over the corners) | open: beyond the plan's 0.3 % and 0.2 deg; the model must carry it, or a dummy pair per unit (docs/notes/vm-gate-load-code.md) |
| S1 VM tail: full coverage and twofold margin at ff_cold within the power row | `vm_range.coverage_db` (row vm_coverage), `vm_range.twofold_ratio` (row vm_twofold), `power.total_mw` | coverage 1.15 / 1.67 / 1.38 / -1.25 dB; twofold 1.07 / 0.91 / 0.99 / 0.97; power 51.6 mW at tt | still open and listed: vm_coverage misses at ff_cold, vm_twofold at ss_cold, ss_hot and ff_cold (doc/design_review.rst) |

Not checked yet: that every switch's and every poly resistor's noise appears in `.noise` (the
`noise` bench counts 23,620 noise vectors but no device list was compared), and the eight
interference phases with transistors (the second review's suggested fix) before `vm` is drawn.
S11 over 860-960 MHz (`lna_ac.s11_max_db`, not a locked row) is -13.6 dB at tt but -9.6 dB at
ss_cold and -8.0 dB at ss_hot.

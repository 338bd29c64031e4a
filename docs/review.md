# Design review table

Each finding of the design review of the plan (R1..R11, `design-review.md` of the project) and of
the second review (S1, from the issue "cases from a second review of the plan"), the bench and
figure that show it, and its state. Figures: FIGURES_RUN.

| finding | what shows it | figure now | state |
|---|---|---|---|
| R1 VM sized for the Norton current, not the matched-port current | `lna_ac.i_norton_ma` (out AC-shorted, source and coil attached); `vm_range.tail_per_axis_ma`; the cancel rows | R1_FIG | held: tail per axis about 6.3 x i_N(tt); cancel rows met at every corner (.ac part) |
| R2 VM stack under VCM; tails without series switches | `startup.vm_pair_margin_*_mv`, `startup.vm_tail_margin_*_mv` (PSP vds - vdsat of the 1-unit slices, code 0 and full code) | R2_FIG | R2_STATE |
| R3 sign by steering the tail between a straight and a crossed pair | the cancel rows: the three interference phases put the selected code in different quadrants | R3_FIG | held |
| R4 follower clipping hidden by the best-of figure | `cancel_*.cancel_tran_db` and the project rows `cancel_*_transient`; `startup.buffer_out_dc_v` | R4_FIG | open at ss_cold and ss_hot: transient part far below .ac (docs/notes/cancel-transient-slow.md) |
| R5 VBX with the canceller disabled | `ratings.hv_peak_disabled_v` | R5_FIG | held (ratings rows met) |
| R6 hv switch gates on a rail below vddh; off drains biased positive | `ratings.hv_peak_step0_v`, `ratings.hv_peak_step31_v` at ff_cold | R6_FIG | held |
| R7 LNA unchanged by `sic_en` and code | `lna_ac.gain_step_db` (plan: <= 0.2 dB) | R7_FIG | open: the VM's drains and its DC feed load `out` (docs/notes/core-lna-load.md) |
| R8 noise ahead of the VM gates; each block's share | `noise.share_*_db`, `noise.nf_lna_*_db`, `noise.nf_penalty_db` | R8_FIG | open: nf_penalty missed; the split tails and the DC feed dominate (docs/notes/noise-penalty.md) |
| R9 twofold margin at the stronger axis; compression | `vm_range.twofold_ratio` (row vm_twofold), `cancel_*.cancel_tran_db`; `model_agree` comes with the model | R9_FIG | R9_STATE |
| R10 error budget and divider coverage | divider range and largest step (`benches/blocks/tap_tt.sp`, tt: 21.54 dB, 2.33 dB); `model_sweep` and `docs/error-budget.md` | not built | coming with the model and before layout (pending: model_sweep, error-budget) |
| R11 VM gate load with code | `vm_range.gate_load_pct`, `vm_range.gate_load_deg` (v(g)/v(b) at 915 MHz, code 0 against full code) | R11_FIG | open: beyond the plan's 0.3 % and 0.2 deg; the model must carry it, or a dummy pair per unit (docs/notes/vm-gate-load-code.md) |
| S1 VM tail: full coverage and twofold margin at ff_cold within the power row | `vm_range.coverage_db` (row vm_coverage), `vm_range.twofold_ratio` (row vm_twofold), `power.total_mw` | S1_FIG | S1_STATE |

Design review
=============

solsic's plan was read three times before and during the build. The first round (R1 to R11) read
the plan before any circuit existed. The second round (R12 to R17, and case S1) read the plan again
after the first cut's figures. The third round (T1 to T13) was one independent reviewer's reading of
a proposed change of the VM's output, given only the specification and the changed plan; the change
was not built, for the reasons below. B1 to B16 are faults that the build's own runs found, B8 to B16
once the VM was drawn and extracted. B17 is a fault of the documents.

Each row names the failing case, its severity, the fix or the reason for none, and the run that
covers it. Severity is *blocks* (a row fails), *margin* (a margin or a plan target erodes) or
*minor*. Figures name their run in the column that gives them; "sign-off run" is the ``signoff run``
of ``signoff/solsic.toml`` on the schematic netlists that the state column names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - tt, -20 dBm: at the null the VM must sink the LNA's Norton current, about 1.7 times the
       matched-port current
     - blocks
     - tails sized from the Norton current, which ``lna_ac`` prints at every corner
     - ``lna_ac.i_norton_ma``, ``vm_range``, the cancel rows
   * - R2
     - ss_cold: the VM's stack did not fit under vcm
     - blocks
     - overdrive at most 0.15 V, degeneration without DC drop, vcm from a replica; margins of at
       least 50 mV at every corner
     - ``startup.vm_pair_margin_*``, ``startup.vm_tail_margin_*``
   * - R3
     - vdd 1.08 V: sign switches in the gate path had no overdrive
     - blocks
     - the sign steers each slice's tail between a straight and a crossed pair
     - the cancel rows, whose three phases put the code in different quadrants
   * - R4
     - tt and ss_cold, step 0: the follower clipped, hidden by the best-of figure
     - blocks
     - vbx from a replica; the cancel benches print their transient part apart
     - ``cancel_*.cancel_tran_db``, project rows ``cancel_*_transient``
   * - R5
     - ff_cold, canceller disabled, tap on: vbx vanished and the follower saw 3.7-4.1 V
     - blocks
     - vbx and the hv gate rail from vddh alone
     - ``ratings.hv_peak_disabled_v``
   * - R6
     - ff_cold: hv switch gates at vddh, off drains below 0 V
     - blocks
     - switch gates on an internal rail, off drains biased to vbx
     - ``ratings.hv_peak_step0_v``, ``ratings.hv_peak_step31_v``
   * - R7
     - tt, full code: enabling the canceller re-biased the LNA; cancellation counted the step
     - blocks
     - cancellation referred to the canceller enabled at zero magnitude; the LNA's bias no longer
       moves (the VM's DC comes through ``cmfeed``). The gain still steps with ``sic_en`` (R16)
     - ``lna_ac.gain_step_db``; open, see R16
   * - R8
     - tt: noise ahead of the VM gates dominated the NF penalty
     - blocks
     - capacitive step-down at the gates; each block's share printed
     - ``noise.share_*``
   * - R9
     - ff_cold, step 0: the twofold margin was about one
     - blocks
     - degeneration for the linear range; the margin held at the stronger axis
     - project row ``vm_twofold``
   * - R10
     - the error budget missed 27 dB; the divider's range omitted headroom
     - blocks
     - 5-bit divider, at least 21 dB, largest step at most 2.5 dB; the budget written before layout
     - ``benches/blocks/tap_tt.sp`` (range, largest step); ``doc/error-budget.md``, whose linear sum misses 27 dB
   * - R11
     - tt: parked slices lose their gate charge, so bits do not superpose
     - margin
     - not made in the circuit: the model carries a gate-load term fitted from single bits
     - ``vm_range.gate_load_pct``, ``vm_range.gate_load_deg``; ``model_agree`` comes with the model
   * - R12
     - tt, 960 MHz: the per-side PMOS feed added 0.39 of the LNA's output noise, 1.0 dB of gain
       step and 1.2 pF
     - blocks
     - feed removed; the VM's DC comes through a centre-tapped inductor on ``out`` fed by one PMOS
       of a common-mode loop (cell ``cmfeed``); the loop's target is a replica of the LNA half
     - ``noise.share_cmfeed``, ``lna_stb.phase_margin_cm_*``, ``startup``
   * - R13
     - a fixed bias spread the Norton current 1.62-2.78 mA and missed the gain at ss_hot
     - blocks
     - constant-gm loop on replicas of the LNA half against an rppd (``bias``); the VM's tail from
       the fixed ibias, since the loop holds the Norton current flat while its own current spreads
     - ``lna_ac.i_norton_ma`` at every corner
   * - R14
     - ss_cold, step 0: the class-A follower cut off in the troughs
     - blocks
     - class-AB sink, gate coupled with a phase lead from the opposite side's x
     - ``ratings.hvbuf_imin_ratio`` (step-0 transient), ``benches/blocks/tap_corners.sp``
   * - R15
     - the VM's noise is set by I_T over V_lin, however the tails are split
     - blocks
     - tail scaled to the new Norton current, tails at twice the overdrive; one tail per pair does
       not fit the stack at ss_cold (T6)
     - ``noise.nf_penalty_db``, ``noise.share_vm``; open
   * - R16
     - the VM's output conductance loads ``out`` at full code
     - margin
     - not made: a cascode does not fit the stack at ss_cold and sits in triode at ff_cold with its
       gate at vdd (note ``lna-gain-step-vm-rout``); the locked gain row holds
     - ``lna_ac.gain_step_db``; open
   * - R17
     - the budgets' own sums did not close
     - minor
     - sums restated in the plan
     - ``doc/error-budget.md``
   * - S1
     - ff_cold: one VM tail cannot give full coverage and the twofold margin within the power row
     - blocks
     - kept as the project rows ``vm_coverage`` and ``vm_twofold``; power now far below the row
     - ``vm_range.coverage_db``, ``vm_range.twofold_ratio``, ``power.total_mw``
   * - T1
     - proposed VM tank behind a coupling capacitor: every corner, full code, the VM's 2-2.9 mS
       per side still reaches ``out`` through 43 ohm
     - blocks
     - proposal not built; the same conductance loads ``out`` in the built plan (R16)
     - ``lna_ac.gain_step_db``
   * - T2
     - same proposal: a code-dependent phase of 6-7 degrees through the coupling capacitor
     - blocks
     - proposal not built
     - none needed
   * - T3
     - same proposal, ff_cold: the drains at vdd plus the swing reach 1.6-1.9 V against bulk
     - blocks
     - proposal not built; the built plan keeps the drains at ``out``'s 0.6-0.7 V
     - ``ratings.lv_peak_v``
   * - T4
     - the proposal's loss formula took the LNA's output impedance, which the Norton current
       excludes
     - margin
     - proposal not built
     - none needed
   * - T5
     - the branch loads ``out`` in both states, 0.4-1.2 dB
     - margin
     - proposal not built
     - none needed
   * - T6
     - ss_cold: with gates at vdd, one tail per pair leaves the tail 0.14 V
     - blocks
     - split tails kept, which leaves R15 open
     - ``startup.vm_tail_margin_*``
   * - T7
     - compression about 1% at 0.3 V peak differential
     - margin
     - gate swing kept near 0.12 V peak per side
     - ``cancel_*.cancel_tran_db``
   * - T8
     - the plan's and the proposal's noise arithmetic disagreed
     - margin
     - settled by simulation
     - ``noise.share_vm``
   * - T9
     - inductor of about 20 nH per half at Q 8: IR drop and resonance misstated
     - minor
     - the lumped model computes L from the geometry (modified Wheeler) and R from the top metal;
       the built tank is 29 nH differential, Q about 11, 7.5 ohm per half
     - ``design/inductor3.spice``, ``benches/blocks/cmfeed_corners.sp``
   * - T10
     - drift of the VM's conductance through the coupling capacitor
     - margin
     - proposal not built
     - none needed
   * - T11
     - code-dependent IR drop in the inductor
     - minor
     - in the built plan the DC through the inductor is the same at every code (parked slices draw
       half current on both pairs)
     - ``vm_range``
   * - T12
     - stability of the loops with a tank on ``out``
     - margin
     - ``lna_stb`` now also breaks the common-mode loop and starts at 10 Hz, so a band-pass loop
       gain and the loop's dominant pole are judged
     - ``lna_stb.phase_margin_deg``
   * - T13
     - a fast tail turn-on rings the tank
     - minor
     - static pins; the bench ramps take 1 us
     - ``startup``
   * - B1
     - ``noise`` shares counted each OSDI device's total with its own components, about twice, and
       ignored the gain change between the states
     - margin
     - device totals only, closure against the total spectrum checked, disabled state scaled by
       the source's own change; every MOS device and rppd must appear
     - ``tests/test_measure.py``, ``noise.noise_devices``
   * - B2
     - tt, canceller enabled: the common-mode loop had 29 degrees with the VM's real load
     - blocks
     - Miller capacitor 12 pF, second stage at 56 uA (note ``cmfeed-loop-margin``)
     - ``lna_stb.phase_margin_cm_en_deg``
   * - B3
     - ss_cold: the VM's tail fell 20% through four mirror stages at vdd 1.08 V
     - margin
     - one mirror stage from ibias with matched cascodes (MIS0, MIS), wide PMOS diode under vcm
     - ``vm_range.tail_per_axis_ma``
   * - B4
     - every corner, step 0: with a polyphase of half the R, the class-AB follower fell to 0.17
       of its DC
     - blocks
     - polyphase kept at 604 ohm (note ``nf-penalty-vm-noise``); after the VM was drawn it went to
       402 ohm with a larger sink (B8)
     - ``benches/blocks/tap_corners.sp``
   * - B5
     - ff_cold: the wider follower's input cut the divider's range to 20.3 dB
     - blocks
     - divider units 12% larger
     - ``benches/blocks/tap_tt.sp`` with its corner include set to tt, ss_cold and ff_cold
   * - B6
     - ss_cold: with the tail at 80 uA per unit the twofold ratio was 0.94, the slow polyphase
       making Q the stronger axis
     - blocks
     - unit tail raised to 92 uA; the NF penalty rose 0.19 dB at ss_cold
     - ``vm_range.twofold_ratio``, ``noise.nf_penalty_db``
   * - B7
     - ff MOS with slow resistors (a crossed corner): vcm rose with the rppd under its replica while
       ``out`` fell, and the VM pair left saturation (gain 10.0 dB at full code)
     - blocks
     - vcm's replica stands on a MOS diode (note ``crossed-corners``)
     - ``benches/blocks/core_corner.py`` at the crossed corners
   * - B8
     - tt, extracted view: the drawn VM's gate wiring (1.0 pF a net in the first layout, 0.4 pF in
       the second) took the coverage to -4.85 dB and -1.34 dB
     - blocks
     - gate tracks spaced from their shields and stopped at the last unit; polyphase at 402 ohm and
       435 fF with a 3 pF coupling cap; the buffer's sink at 24 units for the larger load (notes
       ``vm-layout``, ``ppf-gate-load``)
     - ``vm_range.coverage_db``, ``ratings.hvbuf_imin_ratio`` on the extracted view
   * - B9
     - tt, extracted view: the drawn VM's out wiring (0.85 pF) moved out's resonance below the band,
       16.8 dB disabled at its worst against 18.45 dB
     - blocks
     - inductor at 7 turns, 430 um (21.1 nH) (note ``vm-out-load``)
     - ``lna_ac.gain_min_db``, ``lna_stb`` on the extracted view
   * - B10
     - code 0 at ff_cold: the VM pair kept 38 mV of saturation margin, and the benches read the
       margins on the 1-unit slices only, by schematic device names that extraction renumbers
     - margin
     - vcm's diode at 32u (20 mV moved from the tail to the pair); a ``vm_margins`` bench reads every
       conducting pair and tail device of either view
     - ``vm_margins.vm_pair_margin_code0_mv``
   * - B11
     - a disabled canceller at ss_cold: the VM's sources, vcm and the gates are held only by
       leakage, and without ``rshunt`` three benches fell back to a transient operating point
     - margin
     - none in the circuit (a keeper on the sources would let the tap's swing draw current through
       the pairs); the solver aid stays and its effect on the figures is stated (note
       ``bench-op-disabled-floating``)
     - the five short benches without ``rshunt`` at four corners, outside CI
   * - B12
     - ss_hot, extracted view: with the polyphase at 402 ohm the class-AB follower fell to 0.29 of
       its DC at its trough (step 0) against the plan's 0.30
     - margin
     - the sink at 28 units (0.32 at ss_hot, 52.1 mW at tt by ``power``; note ``ppf-gate-load``)
     - ``ratings.hvbuf_imin_ratio``
   * - B13
     - CI under its full load: the cancel runs took up to 28 of the 30 minutes that signoff allows a
       bench, most of them in the trim search's re-read decks and the dummy devices
     - blocks
     - the trim search and ``vm_range`` set the code pins with ``alter`` and no ``reset``; the dummy
       ring keeps two fingers beside each unit row (2364 extracted MOS devices against 3128; notes
       ``trim-ac-op-cost``, ``ci-time-extracted``); every deck but ``noise`` solves with KLU
     - ``cancel_*`` and ``desense`` run times in the clean-clone run; ``PinLevels`` tests
   * - B14
     - every corner, full code at step 0: the canceller path's gain at the full tap is 1.4-1.9%
       below its .ac gain (VM pairs 0.8-1.2%, follower 0.3-0.65%), against the plan's 1%
     - margin
     - the sink's coupling at 12u took the follower's share to 0.05-0.26% and the worst corner to
       1.47% (ff_cold, by ``signoff sim``); the rest is the VM's, open after three attempts until
       ``out`` stands apart from the LNA and the unit's linear range grows (notes
       ``path-large-signal``, ``hvbuf-sink-drive-compression``, ``vm-compression-vcm``,
       ``vm-compression-out-level``)
     - ``path_gain.path_ls_error_pct`` (row ``path_large_signal``)
   * - B15
     - the cancel transients at 40 steps per carrier period: gear misreads capacitor currents at
       the carrier by about 0.8%, and ``cancel_915`` at tt read 32.41 dB against 33.85 dB at 160
       steps
     - minor
     - none: the coarse step reads low, the safe side, and the finer one would take a transient
       from about 7 to 25 minutes in CI (note ``cancel-transient-step``)
     - the two runs of the note, outside CI
   * - B16
     - the model's code selection at tt: with the LNA's gain taken at code 0 only, the model sweep's
       least case was 22.15 dB, every low case clipped at 63 on one axis
     - blocks
     - the LNA's gain carries a term for each axis's code and a disabled value; the pick solves with
       it before it judges the range (note ``model-pick-lna-code-term``)
     - ``model_sweep.min_cancel_db``, ``tests/test_model.py``
   * - B17
     - the documents let the NF read as referred to 290 K and the gain step as the step to full code
     - minor
     - the words name the RX source's temperature and the step to code 0
     - README, datasheet, ``signoff/pending``

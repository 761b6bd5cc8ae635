# MELCOR review table

The findings of the plan's design review (R1 to R9) and of its second review (R10, R11), each with
the test or run that answers it and its status. The cases themselves, their severity and their fixes
are in doc/design_review.rst. Figures name the run that made them: "full run" is
`signoff run signoff/melcor.toml` inside `bash .ci/run` on a clean clone, on the schematic at the five
corners of the specification, run on 2026-12-23 (SIGNOFF OPEN, the table in README.md).

| id | answered by | status |
|---|---|---|
| R1 | benches/loop.sp and benches/noise.sp print VG - VREF and FD at each operating point and refuse a figure beyond 10 mV (loop: phase margin set to -1; noise: no spectra written); every transient bench starts from the all-zero sequencer word, in which the CDS reset and G1 are closed and the pixel is in reset, and discards a warm-up row | answered; full run: every loop and noise operating point held (phase margin 63.5 deg worst, ff_hot at -40 C; noise 201.6 uV worst, ff_hot) |
| R2 | benches/settle.sp: RS off at clock 62, nothing else at 60; the clock stops after the strobe for 8 us and OUT at the flip + 2 us is compared with OUT at the end, less the input's own drift | answered; full run: 0.0016 % worst (ff_hot); uncorrected, the FD leakage drift over the hold reads 0.18 % there (docs/design-notes.md, 2.6) |
| R3 | the model bench | open: the model is not built (signoff/pending: model, melcor:spec:model_agree) |
| R4 | melcor/noise.py weights every source by its reset-sample and strobe densities; tests/test_noise.py checks a white source (2.2^2 + 1.2^2), an offset-like source (weight 1) and a pixel-side source (cancelled at DC, doubled when white); benches/ratio.sp and benches/column.sp print range_step_mV | answered |
| R5 | benches/decide.sp: trip point less the threshold, bisected inside one transient, 30 seeds at tt (decision_mismatch) | answered; full run: -16.2 to +2.5 mV (mean +- 3 sigma, the dark row's step taken out) against +-25 mV |
| R6 | benches/ratio.sp (warm-up and two forced-gain-8 rows), 30 seeds at each of the five corners (gain_ratio_mismatch) | answered; full run: 7.951 to 8.018 (mean +- 3 sigma, worst corner ff_hot) against 7.88 to 8.12 |
| R7 | benches/inl.sp at every corner; row select 30 um (50 times the follower) with its gate at VDDA | answered; full run: 0.132 % FS worst (ss_hot) against 1 % |
| R8 | column row at sf_cold at VDDA 3.0 and 3.6 V; ls_up checked at sf_cold (4.0 ns worst edge at ss_hot, 2.0 ns at sf_cold, block check decks) | answered for the corners; the crossings run once is open (signoff/pending: crossings) |
| R9 | power row labelled as the transistors' power; the cells' power comes from the flow | open for the cells: the flow is not built (signoff/pending: flow) |
| R10 | benches/column.sp dark rows at forced gain 1 and 8; melcor/rows.py reads every row from its clock-60 sample less the dark row of its own gain and gives the range step from the two dark strobe samples; tests/test_rows.py checks both, with the offsets in both orders | answered; full run: column error 0.026 % FS worst (ff_hot, VDDA 3.6 V) |
| R11 | seven ls_up instances (TX and RS included) in circuits/column.spice; only RST stays on the bench's boosted driver; inl and column benches at every corner | answered; see R7 and R10 |

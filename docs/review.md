# MELCOR review table

The findings of the plan's design review (R1 to R9), of its second review (R10, R11), of the
review of the first landing (R12 to R18), of the review of the specification built (R19 to R28) and of
the review of the plan beyond it (R29 to R33), each with the test or run that answers it and its status,
then the margin of every row. The cases themselves, their severity and their fixes
are in the last section. In R1 to R11, "full run" is
`signoff run signoff/melcor.toml` inside `bash .ci/run` on a clean clone, on the schematic at the five
corners of the specification, run on 2026-12-23 before the core was drawn (SIGNOFF OPEN then); the
figures of the latest clean-clone run, on the extracted core, with the model, the logic and the flow,
are in the margins table below, in README.md and in docs/datasheet.md.

| id | answered by | status |
|---|---|---|
| R1 | benches/loop.sp and benches/noise.sp print VG - VREF and FD at each operating point and refuse a figure beyond 10 mV (loop: phase margin set to -1; noise: no spectra written); every transient bench starts from the all-zero sequencer word, in which the CDS reset and G1 are closed and the pixel is in reset, and every whole-column bench discards a warm-up row (the short core benches of the ratio and the decision start their first row from that word and need none: docs/design-notes.md 2.18) | answered; full run: every loop and noise operating point held (phase margin 63.5 deg worst, ff_hot at -40 C; noise 201.6 uV worst, ff_hot) |
| R2 | benches/settle.sp: RS off at clock 62, nothing else at 60; the clock stops after the strobe for 8 us and OUT at the flip + 2 us is compared with OUT at the end, less the input's own drift | answered; full run: 0.0016 % worst (ff_hot); uncorrected, the FD leakage drift over the hold reads 0.18 % there (docs/design-notes.md, 2.6) |
| R3 | melcor/model.py (model bench): at tt the model decides itself outside +-25 mV of the threshold and takes the transistors' gain inside it, through the sequencer's tester pins; it prints flag_disagree, the rows outside the band whose exponent flags differ | met: clean-clone CI run of 2026-12-24 (commit 288fccf): agree_mV 0.118 (row 5), 4 of 19 rows in the band, flag_disagree 0; the model's trip 60.98 mV pixel-referred at tt (65.92 mV before the split of docs/design-notes.md 2.19) (docs/design-notes.md 2.14, docs/datasheet.md section 9) |
| R4 | melcor/noise.py weights every source by its reset-sample and strobe densities; tests/test_noise.py checks a white source (2.2^2 + 1.2^2), an offset-like source (weight 1) and a pixel-side source (cancelled at DC, doubled when white); benches/ratio.sp and benches/column.sp print range_step_mV | answered |
| R5 | benches/decide.sp: trip point less the threshold, bisected inside one transient, 30 seeds at tt (decision_mismatch) | answered; full run: -16.2 to +2.5 mV (mean +- 3 sigma, the dark row's step taken out) against +-25 mV |
| R6 | benches/ratio.sp (warm-up and two forced-gain-8 rows), 30 seeds at each of the five corners (gain_ratio_mismatch) | answered; full run: 7.951 to 8.018 (mean +- 3 sigma, worst corner ff_hot) against 7.88 to 8.12 |
| R7 | benches/inl.sp at every corner; row select 2.0/0.6 um on the 6 um pitch with its gate at VDDA, the follower 0.5/1.2 um (R14) | answered for the first-cut pixel in the full run (0.132 % FS worst, ss_hot); with the 6 um pixel 0.145 % FS worst of the five corners (ff_hot, R14) |
| R8 | column row at sf_cold at VDDA 3.0 and 3.6 V; ls_up checked at sf_cold (4.0 ns worst edge at ss_hot, 2.0 ns at sf_cold, block check decks) | answered: the corners in every CI run; the crossings ran on the current design (`make crossings`, docs/crossings.md, 2026-12-23), every block working and every nominal figure within its row; at x_fs_cold the comparator's output holds at least 154 ns before the clock-38 edge |
| R9 | power row labelled as the transistors' power; the cells' power comes from the flow (flow/run.sh: the typical library with the switching of tb/seq_tb.sv on the routed netlist) | answered: 14.99 uW for 94 cells, against the 20 uW line of the budget; 164.46 uW for the column with its cells and its share of the edge at tt (clean-clone CI run of 2026-12-24, commit 288fccf; docs/datasheet.md section 6) |
| R10 | benches/column.sp dark rows at forced gain 1 and 8; melcor/rows.py reads every row from its clock-60 sample less the dark row of its own gain and gives the range step from the two dark strobe samples; tests/test_rows.py checks both, with the offsets in both orders | answered; full run: column error 0.026 % FS worst (ff_hot, VDDA 3.6 V) |
| R11 | seven ls_up instances (TX and RS included) in circuits/column.spice; only RST stays on the bench's boosted driver; inl and column benches at every corner | answered; see R7 and R10 |

## Review of the first landing (R12 to R18)

| id | answered by | status |
|---|---|---|
| R12 | benches/noise.sp probes the charge frozen on VG over Cin, (VG - COL) + (VG - OUT)/8 + 7 (VG - F7)/8 + (Cp/Cin) VG, with VG and F7 nets of the core and Cp/Cin measured in the bench at each corner; tests/test_noise.py checks the reset kT/C term against sqrt(kT Cf)/Cin | answered: Cp/Cin is measured by the bench at every corner, a capacitive divider on VG at the reset phase's operating point (benches/noise.sp; tests/test_noise.py runs it on ideal circuits with known answers): 0.1154 (tt), 0.1065 (ss_cold), 0.1008 (ss_hot), 0.1206 (sf_cold), 0.1272 (ff_hot); noise_hg 172.3 / 143.6 / 195.6 / 152.1 / 216.3 uV on the extracted core (`signoff sim signoff/melcor.toml noise --corner tt,ss_cold,ss_hot,sf_cold,ff_hot --samples 0 -j 2`, 2026-12-23; docs/design-notes.md 2.9) |
| R13 | benches/ramp.sp: six forced-gain-8 rows in 5 % steps up to at least the threshold + 25 mV + the worst trip error (111.9 mV since the 30 seeds at ff_hot of R16; 111.2 mV before), every gain-8 point judged against the gain-8 line within 1 mV pixel-referred (melcor.rows, tests/test_rows.py) | met at every corner and at VDDA 3.0 V: clean-clone CI run of 2026-12-23 (commit 2ec99b1): clipped 0, wrong decisions 0, g8_top_mV 112.2 (tt), 115.3 (ss_cold), 111.2 (ss_hot, 3.0 V), 114.3 (sf_cold), 119.7 (ff_hot), g8_dev_mV 0.20 at most (ff_hot); `make ramp-3v0` (tt, sf_cold and ff_hot at VDDA 3.0 V; ss_cold and ss_hot run at 3.0 V in CI), 2026-12-23: clipped 0, wrong 0, g8_top_mV 116.3 / 111.7 / 116.8, g8_dev_mV 0.073 / 0.066 / 0.161 |
| R14 | circuits/pixel.spice on a stated 6.0 um pitch (reset 0.3/0.6, transfer 1.0/0.6, follower 0.5/1.2, row select 2.0/0.6 driven 0/VDDA by its ls_up, only RST boosted); benches/lib/drivers.spice: a charge store with its own 1.2 V pinning level that empties only through the transfer transistor and keeps what it cannot pass; the inject bench, which has no light, starts with the emptied diode (1 aC), the lit benches keep 1.5 fC and print the lag | met at every corner, clean-clone CI run of 2026-12-23 (commit 2ec99b1): inl 0.115 (tt), 0.083 (ss_cold), 0.097 (ss_hot), 0.110 (sf_cold), 0.146 (ff_hot) % FS against 1 % (and the 0.5 % stretch), lag 5.5 to 50.3 mV printed; inject 0.195 (tt), 0.066 (ss_cold), 0.026 (ss_hot), 0.226 (sf_cold), 0.191 (ff_hot) % against 0.5 %, with the column load on its own bias line (docs/design-notes.md 2.11). Since docs/design-notes.md 2.16 the bench photodiode keeps an edge charge above its pinning level, every lit bench starts emptied, small levels transfer after dark rows (10, 20, 30 mV read 10.06, 23.19, 34.30 mV of column step at tt) and no charge stays after a transfer; clean-clone CI run of 2026-12-24 (commit fd1eab6): inl 0.083 to 0.144 % FS, inject 0.027 to 0.226 %, column 0.059 % FS worst, clipped 0. What is left is measured, not open: the transfer transistor emits its own source-side charge while TX is high, so the column bench's two dark rows differ by 0.47 to 0.96 mV of range_step_mV, and the decide bench's trip error reads about 1.4 mV low at tt (conservative) |
| R15 | benches/lib/testbed.spice, benches/core_settle.sp, benches/model_core.sp, and since 2026-12-24 benches/loop.sp and benches/noise.sp (the 960 ohm noiseless there; docs/design-notes.md 2.13): VREF through 960 ohm (a 0.5 ohm buffer times 1920 columns) with 2 pF beside the column; benches/settle.sp prints the charge a flip returns, VREF's kick and its residue at the strobe | answered; clean-clone CI run of 2026-12-23 (commit 1a694ee), settle bench at 0.68 to 0.80 V of gain-8 swing: 101.8 to 110.0 fC a column (106.6 fC at tt, 205 pC for 1920 columns), kick 12.0 to 18.6 mV, residue -5 to 8 uV, settling 0.0018 % worst (ss_hot) (docs/design-notes.md, 2.13) |
| R16 | `make decide-corners` (every corner, no mismatch) and `make decide-seeds` (30 seeds at the worst of them, ff_hot); the margins table below | met. Nominal, `make decide-corners`, 2026-12-23, on the extracted core with the decide bench's reach mended (qgain 5.8 fF, 17.5 mV first step; docs/design-notes.md 2.5): -6.17 (tt), -5.37 (ss_cold), -6.45 (ss_hot), -6.88 (sf_cold), -10.08 (ff_hot) mV against +-25 mV; 30 seeds at ff_hot (`make decide-seeds`, 2026-12-23): mean -9.02 mV, sigma 2.63 mV, mean +- 3 sigma -16.91 to -1.13 mV. The bench before that mend read the top of its reach at ss_cold and ss_hot (-7.88 and -11.17 mV, and 30 seeds at ss_hot all at the same final level), so its earlier ss_hot figures were the reach, not the trip. With the bench photodiode of docs/design-notes.md 2.16 (every lit bench started emptied) the nominal trip errors read -4.94 (tt), -4.47 (ss_cold), -5.01 (ss_hot), -5.96 (sf_cold), -8.50 (ff_hot) mV (`signoff sim signoff/melcor.toml decide --corner C --samples 0`, 2026-12-24), ff_hot still the worst; the 30 seeds were not run again, and the ramp's gain-8 top keeps the 16.9 mV of the old bench, the larger |
| R17 | cmp2.txt removed; one review table, here | answered |
| R18 | inl, ramp and column run past 0.8 V and judge up to it, and print swing_V; melcor.rows fails a bench that falls short | met at every corner, clean-clone CI run of 2026-12-23 (commit 2ec99b1): swing_V 0.95/0.89/0.86/0.98/1.02 V (inl tt, ss_cold, ss_hot, sf_cold, ff_hot), 0.92/0.87/0.83/0.95/0.99 V (ramp), 0.80 to 0.93 V (column, every corner and VDDA; least 0.804 V at ss_hot, 3.0 V) |

## Review of the specification built and of the plan beyond it (R19 to R33)

The findings of the review of the specification built (R19 to R28) and of the review of the plan
beyond it (R29 to R33), each with the test or run that answers it. Findings whose fix is the slice
drawn at 12 um, the margins and modes, or the datasheet for a sensor team are marked "next" with the
work that follows; the runs named here are in docs/design-notes.md and the margins table below.

| id | answered by | status |
|---|---|---|
| R19 | the column slice 12 um wide, every per-column block drawn into it | next: the slice drawn at 12 um (core redrawn, load and shifters drawn, three slices side by side) |
| R20 | circuits/column.spice holds the pixel, colload, core, inject, the up-shifters of G1 and G8, ls_down and the column's VREF decoupling; the bias generator (circuits/bias.spice, line masters for 960 columns), the control drivers (circuits/ctrl_driver.spice) and the row driver (circuits/row_driver.spice) sit at the edge; benches/lib/edge.spice gives every bench the column's share of each line, with its figures and sources in docs/design-notes.md 2.19; the noise bench reports the random and row parts | answered: the shares' figures and sources, and the edge time at the last column, in docs/design-notes.md 2.19 (bias lines 148 to 196 ns at ss_hot, within 0.2 us; RS 24.5 ns the slowest row line); the locked rows after the split there too, each met (`signoff sim signoff/melcor.toml BENCH --corner C --samples 0`, 2026-12-24) and in the margins table below |
| R21 | VREF's bench buffer carries 5 nV/rtHz, IREF its shot noise, VDDA and VDDD 50 nV/rtHz each, in the noise bench at every corner (part_row_* figures) | answered: noise bench at every corner (`signoff sim signoff/melcor.toml noise --corner C --samples 0`, 2026-12-24, docs/design-notes.md 2.19): VREF 8.6 to 10.0 uV, IREF 0.3 to 0.7 uV, the supplies 67 to 89 uV at the pixel; the datasheet states the densities the figures assume |
| R22 | common centroid of Cin, Cf1 and Cf7 along the slice | next: the slice drawn at 12 um |
| R23 | the comparator as one compact, mirrored group | next: the slice drawn at 12 um |
| R24 | MIM per column and for 1920 columns against MIM.gR | next: the slice drawn at 12 um (the bias filter MIMs have left the column: 2,664 um2 of the per-column MIM) |
| R25 | melcor/gain_ratio.py refuses, before it returns a ratio, a ratio outside 7.2 to 8.8, a fit residual above 5 % of its samples' spread, a slope under 100 times its standard error, a row whose field count differs from the header's, a repeated column and text that is not UTF-8; each refusal names the file and line or gain, exits non-zero and writes nothing; tests/test_gain_ratio.py runs a garbled record of every kind (tests/cases/inject_*.csv) through the function and the command line, and the former tests that swapped, negated or halved gains return a number now require a refusal | answered: the inject bench reads ratio_proc 8.0061 and ratio_err_pct 0.195 % at tt as before (`signoff sim signoff/melcor.toml inject --corner tt --samples 0`, 2026-12-24; docs/design-notes.md 2.17) |
| R26 | benches/ratio.sp and benches/decide.sp are benches of the core: COL from the follower's stand-in through 40 kOhm onto 2 pF (benches/lib/follower.spice), the lines as in the column (benches/lib/core_lines.spice: the edge's lines and shares, the column's own shifters and VREF decoupling), the real sequencer in d_cosim; the whole column's decks stay as `make ratio-column` and `make decide-column`; `make equivalence` compares them. Neither short bench has a warm-up row (R1's warm-up row stays in every whole-column bench): the first row reads as a row, within 0.00017 of the ratio after one | answered in part: 7.3 s a ratio run and 17.9 s a decide run in CI against 14.6 and 31.9 (CPU table below); CI as a whole at 86.1 CPU-minutes is still past the 60 of the budget (signoff/pending, ci:cpu_minutes) |
| R27 | `make datasheet RUN=DIR NAME=...` redraws every plot of docs/datasheet.md from one run: the curves, the row plot docs/plots/column_row.png (the column bench at tt of that run; `make` writes its own to build/plots), the routed sequencer from that run's flow bench and the core layout at its commit; the datasheet says the model's agreement covers FD to OUT and gives one OUT range (VREF - 0.1 to VREF + 0.9 V), the model's limits named clip levels; benches/inject.sp gives the array argument for its start state | answered: docs/datasheet.md's table and every picture from the clean-clone CI run of 288fccf, 2026-12-24 (`make datasheet RUN=... NAME=...`) |
| R28 | min / typ / max with conditions, gain-1 noise, column FPN, supply rejection, timing per mode, views | next: the datasheet for a sensor team |
| R29 | benches/banding.sp: two columns, each half of the row on every shared line (the edge's drivers times 480 into the node both load, each column's own line share), the victim dark at gain 8 against the other column dark, at full scale in the same row and at full scale in the row before, with a null pair on its own edge in the same transient, reltol 1e-4 and chgtol 1e-16; VREF's bench buffer has its impedance over frequency (83 ohm to 50 MHz, 2.0 MHz on its whole line) and each column 1.0 pF of decoupling in 11 x 20 um (0.3 pF of MIM over 0.7 pF of MOS gate) | answered: banding_uV 4.75 (tt), 5.63 (ss_cold), 4.00 (ss_hot), 6.25 (sf_cold), 1.38 (ff_hot) against 20 (`make banding-corners`, 2026-12-24; docs/design-notes.md 2.20); the row banding runs at sf_cold in CI |
| R30 | the architecture's row-noise budget; share resistors noiseless; each shared element's noise on its whole line (benches/lib/edge.spice edge_lines) added as a source; melcor.noise gives every source to the random or the row part; the row row_noise (20 uV, every corner) in signoff/melcor.toml | open: row_noise reads 68 to 90 uV (ff_hot the worst) against 20, set by the supplies' 50 nV/rtHz (67 to 89 uV, most of it in the reset sample above the OTA's bandwidth, where the probe is conservative, and 6.3 uV below 1 MHz through the pixel's own coupling to VDDA); the edge's own elements meet their budgets, 11.0 to 12.6 uV together (docs/design-notes.md 2.19, three attempts); signoff/pending holds it |
| R31 | the fast row at 10 MHz, 44 clocks, at least 18 amplify clocks, with ratio and decision rows | next: margins and modes |
| R32 | margins and modes before the slice, so that the slice is drawn once with final sizes | answered by the order of work: nothing is drawn anew here; the margins and modes come next, then the slice |
| R33 | one CPU budget, 60 CPU-minutes on the measuring machine; the equivalence at reltol 1e-4 and chgtol 1e-16 with eight bisection rows, the tolerance the two benches' floors (the larger of the reltol and half-step moves) plus the last bisection steps | equivalence: the decision equal at tt and ff_hot, the ratio equal at tt and 0.0002 outside its floor at sf_cold (docs/design-notes.md 2.18, `make equivalence`, 2026-12-24); CPU: 86.1 CPU-minutes for the whole clean-clone CI run of 288fccf (81.8 for 50e448c), against 60, open (CPU table below) |

The lower findings of the review of the specification built are answered as in the following table.

| finding | answered by | status |
|---|---|---|
| the ratio bench measured only the lower third of gain 8 | the short ratio bench's levels of 10 and 100 mV put OUT 0.82 V above VREF at the strobe, near the top of gain 8 | answered (docs/design-notes.md 2.18) |
| the inject bench's start state was argued by mechanism only | benches/inject.sp: in tester mode each injected row is another pixel row of the column with the same history, so every row of the record starts from the same emptied diode | answered |
| the model's agreement covers FD to OUT, not charge to FD | docs/datasheet.md section 9 says so | answered |
| the extraction has no junction for the input pair's well (438 um2 on the tail) | the core redrawn in the slice | next: the slice drawn at 12 um |
| the datasheet omitted VTH's source, the procedure's VINJ levels and the VBOOST stress | docs/datasheet.md 1.2 and 1.4: VTH through 10 kOhm into 1 pF a column, VINJ 0.03 to 0.15 V, the RST path on VBOOST, the pull-downs' stress | answered |
| part of the comparator pair's third row lay 20.5 um from a substrate tie (LU.b); the kit's deck tests whole Activ polygons and passed it | layout/core.py: a VSS tie row between the pair and M3, every part of N+Activ within 13.5 um of a tie (docs/design-notes.md 1.4 names the measure) | answered |

## Margins

The margin of every row of the specification to its nearest limit, from the values that signoff wrote
in the runs named in the last column. A negative margin is a miss; a row that no run measured says so.

<!-- margins: written by python3 -m melcor.margins; do not edit by hand -->

Margins of the clean-clone CI run of 2026-12-25 (commit ddc3ed3): SIGNOFF PASS on signoff/core.toml, SIGNOFF OPEN on signoff/melcor.toml with row_noise, the project's own row, in signoff/pending. signoff labels every column figure 'schematic' because the pixel, load, inject, shifters and the edge's blocks have no layout; the core inside every column bench, the short core benches and the model's block runs is its extraction (Magic's netlist, fingers joined), and signoff/core.toml's core_settling_hg runs on Magic's netlist as it stands. The model_agree and model_dr figures come from the model; the logic and flow figures from Icarus and OpenROAD ('configured'). row_noise and banding are the project's own rows (signoff/melcor.toml).

| row | limit | nearest the limit | unit | where | margin | netlist | run |
|---|---|---|---|---|---|---|---|
| noise_hg | at most 300 | 216.71 | uV rms | ff_hot | 83.3 | schematic | CI, clean clone, ddc3ed3 |
| noise_hg_stretch (stretch) | at most 200 | 216.71 | uV rms | ff_hot | -16.7 | schematic | CI, clean clone, ddc3ed3 |
| gain_ratio | at least 7.88, at most 8.12 | 7.9794 |  | ff_hot | 0.0994 | schematic | CI, clean clone, ddc3ed3 |
| gain_ratio_mismatch | at least 7.88, at most 8.12 | 7.9581 |  | ff_hot, 3sigma of 30 samples | 0.0781 | schematic | CI, clean clone, ddc3ed3 |
| settling_hg | at most 0.1 | 0.0021812 | % | ss_hot | 0.0978 | schematic | CI, clean clone, ddc3ed3 |
| inl_lg | at most 1 | 0.14523 | % FS | ff_hot | 0.855 | schematic | CI, clean clone, ddc3ed3 |
| inl_lg_stretch (stretch) | at most 0.5 | 0.14523 | % FS | ff_hot | 0.355 | schematic | CI, clean clone, ddc3ed3 |
| no_clip | at most 0 | 0 | points | tt | 0 | schematic | CI, clean clone, ddc3ed3 |
| decision | at most 0 | 0 | points | tt | 0 | schematic | CI, clean clone, ddc3ed3 |
| decision_mismatch | at least -25, at most 25 | -15.414 | mV | tt, 3sigma of 30 samples | 9.59 | schematic | CI, clean clone, ddc3ed3 |
| inject_ratio | at most 0.5 | 0.13903 | % | tt | 0.361 | schematic | CI, clean clone, ddc3ed3 |
| power | at most 250 | 149.48 | uW | tt | 101 | schematic | CI, clean clone, ddc3ed3 |
| column_tt | at most 1 | 0.022368 | % FS | tt | 0.978 | schematic | CI, clean clone, ddc3ed3 |
| column | at most 1 | 0.05576 | % FS | ss_hot vdd=3.6 | 0.944 | schematic | CI, clean clone, ddc3ed3 |
| stability | at least 60 | 61.6 | deg | ff_hot temp=-40 | 1.6 | configured | CI, clean clone, ddc3ed3 |
| model_agree | at most 4 | 0.126 | mV | tt | 3.87 | schematic | CI, clean clone, ddc3ed3 |
| model_dr | at least 68 | 71.157 | dB | ff_hot | 3.16 | schematic | CI, clean clone, ddc3ed3 |
| logic_bench | at most 0 | 0 |  | tt | 0 | configured | CI, clean clone, ddc3ed3 |
| logic_reset | at most 0 | 0 |  | tt | 0 | configured | CI, clean clone, ddc3ed3 |
| flow_setup | at least 0 | 78.975 | ns | tt | 79 | configured | CI, clean clone, ddc3ed3 |
| flow_hold | at least 0 | 0.168 | ns | tt | 0.168 | configured | CI, clean clone, ddc3ed3 |
| flow_drc | at most 0 | 0 |  | tt | 0 | configured | CI, clean clone, ddc3ed3 |
| core_settling_hg | at most 0.1 | 0.0017439 | % | ff_hot | 0.0983 | layout | CI, clean clone, ddc3ed3 |
| row_noise | at most 20 | 89.8 | uV rms | ff_hot | -69.8 | schematic | CI, clean clone, ddc3ed3 |
| banding | at most 20 | 6 | uV | sf_cold | 14 | schematic | CI, clean clone, ddc3ed3 |

<!-- margins: end -->

## CPU time of the CI run

The seconds of every bench run in the clean-clone CI run named above (commit ddc3ed3, 2026-12-25), as
`signoff run` prints them after each configuration (wall time of each run on one thread, with as many
runs at once as cores; the flow runs OpenROAD on two threads), and the CPU time of the whole run.

signoff/melcor.toml (the three planted faults' reruns, 384 s in all, are not in the table):

| bench | runs | seconds a run, mean | seconds a run, most | minutes in all |
|---|---|---|---|---|
| ratio | 155 | 27.0 | 34.7 | 69.7 |
| ramp | 5 | 357.5 | 401.9 | 29.8 |
| inject | 5 | 289.4 | 310.0 | 24.1 |
| inl | 5 | 276.0 | 296.0 | 23.0 |
| decide | 30 | 41.6 | 50.5 | 20.8 |
| banding | 1 | 1187.2 | 1187.2 | 19.8 |
| column | 11 | 103.4 | 122.5 | 19.0 |
| model | 5 | 154.0 | 297.8 | 12.8 |
| loop | 10 | 19.1 | 26.4 | 3.2 |
| settle | 5 | 31.6 | 33.2 | 2.6 |
| flow | 1 | 97.4 | 97.4 | 1.6 |
| noise | 5 | 13.7 | 19.4 | 1.1 |
| logic | 1 | 0.3 | 0.3 | 0.0 |
| all | 239 | | | 227.6 |

signoff/core.toml (the planted layout fault's check, 4 s, is not in the table):

| bench | runs | seconds a run, mean | seconds a run, most | minutes in all |
|---|---|---|---|---|
| core_settle | 4 | 11.2 | 13.3 | 0.7 |
| all | 4 | | | 0.7 |

The whole `bash .ci/run` took 3,082 s of wall time and 239.8 CPU-minutes (user 14,227 s, sys 163 s, from
/usr/bin/time around it) on this machine's 8 cores, against the budget of 60
CPU-minutes: the budget is missed and stands in signoff/pending (ci:cpu_minutes). On 2 cores of this
machine that is about 120 minutes of wall time. The same machine took 212.6 CPU-minutes for 00e1ce4
(user 12,605 s, sys 152 s; 2,894 s); the ratio bench's chgtol of 0.1 fC (docs/design-notes.md 2.10)
takes its 155 runs from 18.5 to 27.0 s each, about 22 of the 27 minutes added. The run of 288fccf, with
the figures of 00e1ce4, took 86.1 CPU-minutes (1,143 s) on a machine about 2.4 times faster (its
ratio runs 7.3 s each, its banding run 477 s against 1,187 s here); 50e448c took 81.8 there.

Where the minutes went, in the run of 50e448c against fd1eab6's run: the short core benches took the ratio from 37.8 to
18.2 minutes and the decision from 16.0 to 7.8 (docs/design-notes.md 2.18); the split (2.19) made every
whole-column bench dearer, the edge's 27 more PSP devices costing 17 % an iteration and the shares'
slower edges 24 % more iterations (ramp 9.6 to 10.4, inject 7.8 to 9.6, inl 6.8 to 7.7, column 6.1 to
7.2 minutes, against the ratio and decide savings of 27.8); the banding bench adds 7.4 minutes at one
corner; the kept run-time changes of 3.6 saved about 0.7. What would still fit the budget and was not
taken: inject at reltol 1e-3 (about 3.3 minutes; its figure moves 0.0007 % at ss_cold, past its
numerical floor of 0.0005 %) and the transient decks at trtol 2 (about 3.5 minutes; column, ramp, inl
and inject figures move past their floors at some corner); both are within a tenth of their rows'
margins (3.6). The rest needs less simulation a run: the short core benches' 155 and 30 runs are 26
minutes, four fifths of it in the clocks where a switch or the comparator moves.

## Cases of the plan reviews

Each case of the plan reviews (R1 to R11), with its severity, its fix and the test or run that covers it. The table was kept as doc/design_review.rst until the review tables were joined here.

| id | failing case | severity | fix | test or run |
|---|---|---|---|---|
| R1 | With the CDS reset open, VG has no DC path but an off switch, so junction leakage at 125 C puts OUT at a rail and .ac and .noise read a saturated OTA; FD likewise after reset. At t = 0 the sequencer's outputs are 0, so active-high phases would leave VG, F7 and FD floating. | high | Bench-only noiseless holds in the .ac and .noise decks, whose operating points are printed and bounded to 10 mV; every sequencer output at 0 is the safe state. | loop and noise benches at every corner; every transient starts from the all-zero word and discards a warm-up row |
| R2 | The strobe, RS off and the next reset all sat at clocks 60 to 64, so the settling error had no settled reference and read the static gain error as settling. | high | RS off at 62, nothing else at 60; the settle bench holds the clock after the strobe for 8 us and compares OUT 2 us after the flip with OUT at the end. | settle bench, every corner |
| R3 | Near the threshold the model and the transistors trip a few mV apart, and a ramp point between them differs by a whole range. | high | The model decides itself outside +-25 mV of the threshold and takes the transistors' gain inside it. | model bench at tt (model_agree) |
| R4 | The CDS does not cancel the OTA's offset and 1/f at gain 8: the OTA reaches the pixel as 2.2 v(strobe) - 1.2 v(reset). The plain CDS weight would read the noise low, and 7/8 of the offset steps the output between the ranges. | high | The noise estimate weights each source by its own reset-sample and strobe densities (the charge weights at low frequency); the range step is printed. | tests/test_noise.py (white source, offset-like source); ratio and column benches print range_step_mV |
| R5 | A count of wrong decisions cannot show mismatch: 30 passing seeds cover about 2 sigma. | medium | The trip point less the threshold is a figure, held to +-25 mV at mean +- 3 sigma. | decide bench, 30 seeds at tt |
| R6 | The gain ratio was never checked with corner and mismatch together (ss_hot with a -3 sigma column falls below 7.88). | high | Mismatch samples at every corner on a short two-row ratio bench. | ratio bench, 30 seeds at each of the five corners |
| R7 | A row select in triode bends the low-gain transfer by about 2 % FS. | high | Row select wide (30 um, 50 times the follower) and sized for a gate at VDDA; it is a line of the nonlinearity budget. | inl bench, every corner |
| R8 | The up-shifters' worst contention (slow NMOS at VDDD 1.08 V against fast PMOS at VDDA 3.6 V, cold) lay at no listed corner. | high | sf_cold is a corner; the shifters are sized for it. | column bench at sf_cold and both VDDA; shifter check decks at sf_cold |
| R9 | The sequencer runs in Icarus and draws nothing, so the power row leaves the cells out. | medium | The row is the transistors' power; the flow's report gives the cells' power. | column bench power at tt; the flow bench's power report |
| R10 | The ADC samples once a row, at clock 60. Correcting gain 8 by a forced-gain-8 dark row while taking the gain-1 offset as zero misreads a gain-1 pixel by the whole offset (10 mV for a 10 mV OTA offset), a step between the ranges that a bench reading OUT_reset would never see. | high | A dark row in each forced gain, subtracted from samples of that gain; the column error and the range step come from clock-60 samples alone. | column bench (rows 1 and 2 dark at forced gain 1 and 8); melcor.rows reconstruction tests |
| R11 | TX and RS had no level shifters, and a boosted bench source on RS hid its nonlinearity: with RS at VDDA, a 3x row select bends the transfer by about 1.3 % FS. | high | ls_up instances on VDDA for TX and RS (seven in all); RS sized for a gate at VDDA; only RST stays on the boosted bench driver. | inl and column benches at every corner |

# MELCOR review table

The findings of the plan's design review (R1 to R9), of its second review (R10, R11) and of the
review of the first landing (R12 to R18), each with the test or run that answers it and its status,
then the margin of every row. The cases themselves, their severity and their fixes
are in the last section. In R1 to R11, "full run" is
`signoff run signoff/melcor.toml` inside `bash .ci/run` on a clean clone, on the schematic at the five
corners of the specification, run on 2026-12-23 before the core was drawn (SIGNOFF OPEN then); the
figures of the latest clean-clone run, on the extracted core, with the model, the logic and the flow,
are in the margins table below, in README.md and in docs/datasheet.md.

| id | answered by | status |
|---|---|---|
| R1 | benches/loop.sp and benches/noise.sp print VG - VREF and FD at each operating point and refuse a figure beyond 10 mV (loop: phase margin set to -1; noise: no spectra written); every transient bench starts from the all-zero sequencer word, in which the CDS reset and G1 are closed and the pixel is in reset, and discards a warm-up row | answered; full run: every loop and noise operating point held (phase margin 63.5 deg worst, ff_hot at -40 C; noise 201.6 uV worst, ff_hot) |
| R2 | benches/settle.sp: RS off at clock 62, nothing else at 60; the clock stops after the strobe for 8 us and OUT at the flip + 2 us is compared with OUT at the end, less the input's own drift | answered; full run: 0.0016 % worst (ff_hot); uncorrected, the FD leakage drift over the hold reads 0.18 % there (docs/design-notes.md, 2.6) |
| R3 | melcor/model.py (model bench): at tt the model decides itself outside +-25 mV of the threshold and takes the transistors' gain inside it, through the sequencer's tester pins; it prints flag_disagree, the rows outside the band whose exponent flags differ | met: clean-clone CI run of 2026-12-24 (commit fd1eab6): agree_mV 0.933 (row 6, the 55 mV row at gain 8), 5 of 19 rows in the band, flag_disagree 0; the model's trip 65.92 mV pixel-referred at tt (docs/design-notes.md 2.14, docs/datasheet.md section 9) |
| R4 | melcor/noise.py weights every source by its reset-sample and strobe densities; tests/test_noise.py checks a white source (2.2^2 + 1.2^2), an offset-like source (weight 1) and a pixel-side source (cancelled at DC, doubled when white); benches/ratio.sp and benches/column.sp print range_step_mV | answered |
| R5 | benches/decide.sp: trip point less the threshold, bisected inside one transient, 30 seeds at tt (decision_mismatch) | answered; full run: -16.2 to +2.5 mV (mean +- 3 sigma, the dark row's step taken out) against +-25 mV |
| R6 | benches/ratio.sp (warm-up and two forced-gain-8 rows), 30 seeds at each of the five corners (gain_ratio_mismatch) | answered; full run: 7.951 to 8.018 (mean +- 3 sigma, worst corner ff_hot) against 7.88 to 8.12 |
| R7 | benches/inl.sp at every corner; row select 2.0/0.6 um on the 6 um pitch with its gate at VDDA, the follower 0.5/1.2 um (R14) | answered for the first-cut pixel in the full run (0.132 % FS worst, ss_hot); with the 6 um pixel 0.145 % FS worst of the five corners (ff_hot, R14) |
| R8 | column row at sf_cold at VDDA 3.0 and 3.6 V; ls_up checked at sf_cold (4.0 ns worst edge at ss_hot, 2.0 ns at sf_cold, block check decks) | answered: the corners in every CI run; the crossings ran on the current design (`make crossings`, docs/crossings.md, 2026-12-23), every block working and every nominal figure within its row; at x_fs_cold the comparator's output holds at least 154 ns before the clock-38 edge |
| R9 | power row labelled as the transistors' power; the cells' power comes from the flow (flow/run.sh: the typical library with the switching of tb/seq_tb.sv on the routed netlist) | answered: 14.99 uW for 94 cells, against the 20 uW line of the budget; 161.05 uW for the column with its cells at tt (clean-clone CI run of 2026-12-24, commit fd1eab6; docs/datasheet.md section 6) |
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

## Margins

The margin of every row of the specification to its nearest limit, from the values that signoff wrote
in the runs named in the last column. A negative margin is a miss; a row that no run measured says so.

<!-- margins: written by python3 -m melcor.margins; do not edit by hand -->

Margins of the clean-clone CI run of 2026-12-24 (commit fd1eab6), SIGNOFF PASS on signoff/melcor.toml and on signoff/core.toml. signoff labels every column figure 'schematic' because the pixel, bias, load, inject and shifters have no layout; the core inside every column bench and the model's block runs is its extraction (Magic's netlist, fingers joined), and signoff/core.toml's core_settling_hg runs on Magic's netlist as it stands. The model_agree and model_dr figures come from the model; the logic and flow figures from Icarus and OpenROAD ('configured').

| row | limit | nearest the limit | unit | where | margin | netlist | run |
|---|---|---|---|---|---|---|---|
| noise_hg | at most 300 | 216.41 | uV rms | ff_hot | 83.6 | schematic | CI, clean clone, fd1eab6 |
| noise_hg_stretch (stretch) | at most 200 | 216.41 | uV rms | ff_hot | -16.4 | schematic | CI, clean clone, fd1eab6 |
| gain_ratio | at least 7.88, at most 8.12 | 7.9901 |  | sf_cold | 0.11 | schematic | CI, clean clone, fd1eab6 |
| gain_ratio_mismatch | at least 7.88, at most 8.12 | 7.9671 |  | ss_hot, 3sigma of 30 samples | 0.0871 | schematic | CI, clean clone, fd1eab6 |
| settling_hg | at most 0.1 | 0.0016349 | % | ss_hot | 0.0984 | schematic | CI, clean clone, fd1eab6 |
| inl_lg | at most 1 | 0.14386 | % FS | ff_hot | 0.856 | schematic | CI, clean clone, fd1eab6 |
| inl_lg_stretch (stretch) | at most 0.5 | 0.14386 | % FS | ff_hot | 0.356 | schematic | CI, clean clone, fd1eab6 |
| no_clip | at most 0 | 0 | points | tt | 0 | schematic | CI, clean clone, fd1eab6 |
| decision | at most 0 | 0 | points | tt | 0 | schematic | CI, clean clone, fd1eab6 |
| decision_mismatch | at least -25, at most 25 | -13.112 | mV | tt, 3sigma of 30 samples | 11.9 | schematic | CI, clean clone, fd1eab6 |
| inject_ratio | at most 0.5 | 0.2263 | % | sf_cold | 0.274 | schematic | CI, clean clone, fd1eab6 |
| power | at most 250 | 146.06 | uW | tt | 104 | schematic | CI, clean clone, fd1eab6 |
| column_tt | at most 1 | 0.025191 | % FS | tt | 0.975 | schematic | CI, clean clone, fd1eab6 |
| column | at most 1 | 0.058875 | % FS | ss_hot vdd=3.6 | 0.941 | schematic | CI, clean clone, fd1eab6 |
| stability | at least 60 | 60.63 | deg | ff_hot temp=-40 | 0.63 | configured | CI, clean clone, fd1eab6 |
| model_agree | at most 4 | 0.933 | mV | tt | 3.07 | schematic | CI, clean clone, fd1eab6 |
| model_dr | at least 68 | 71.169 | dB | ff_hot | 3.17 | schematic | CI, clean clone, fd1eab6 |
| logic_bench | at most 0 | 0 |  | tt | 0 | configured | CI, clean clone, fd1eab6 |
| logic_reset | at most 0 | 0 |  | tt | 0 | configured | CI, clean clone, fd1eab6 |
| flow_setup | at least 0 | 78.975 | ns | tt | 79 | configured | CI, clean clone, fd1eab6 |
| flow_hold | at least 0 | 0.168 | ns | tt | 0.168 | configured | CI, clean clone, fd1eab6 |
| flow_drc | at most 0 | 0 |  | tt | 0 | configured | CI, clean clone, fd1eab6 |
| core_settling_hg | at most 0.1 | 0.0018775 | % | ff_hot | 0.0981 | layout | CI, clean clone, fd1eab6 |

<!-- margins: end -->

## CPU time of the CI run

The seconds of every bench run in the clean-clone CI run named above, as `signoff run` prints them
after each configuration (wall time of each run on one thread, with as many runs at once as cores;
the flow runs OpenROAD on two threads), and the CPU time of the whole run.

signoff/melcor.toml (the three planted faults' reruns, 120 s in all, are not in the table):

| bench | runs | seconds a run, mean | seconds a run, most | minutes in all |
|---|---|---|---|---|
| ratio | 155 | 14.6 | 24.0 | 37.8 |
| decide | 30 | 31.9 | 42.2 | 16.0 |
| ramp | 5 | 114.9 | 139.1 | 9.6 |
| inject | 5 | 93.5 | 108.6 | 7.8 |
| inl | 5 | 81.4 | 96.1 | 6.8 |
| column | 11 | 33.0 | 42.1 | 6.1 |
| model | 5 | 64.3 | 132.2 | 5.4 |
| settle | 5 | 12.2 | 14.7 | 1.0 |
| flow | 1 | 60.5 | 60.5 | 1.0 |
| loop | 10 | 3.2 | 4.2 | 0.5 |
| noise | 5 | 6.3 | 7.2 | 0.5 |
| logic | 1 | 0.2 | 0.2 | 0.0 |
| all | 238 | | | 92.4 |

signoff/core.toml (the planted layout fault's check, 3 s, is not in the table):

| bench | runs | seconds a run, mean | seconds a run, most | minutes in all |
|---|---|---|---|---|
| core_settle | 4 | 4.5 | 5.3 | 0.3 |
| all | 4 | | | 0.3 |

The whole `bash .ci/run` took 919 s of wall time and 97.3 CPU-minutes (user 5,754 s, sys 87 s, from
/usr/bin/time around it) on 8 cores, with nothing else running on the machine, against the budget of
165 CPU-minutes; on a machine with 2 cores that is about 49 minutes of wall time. The run of commit
1a694ee, before the model, logic and flow benches, took 85.9, and the run of commit 5d20a77 90.9. The
model bench costs about 130 s at tt, where it runs the transistor ramp, and about 45 s at each other
corner. The run of commit 453a01c took 220.9 CPU-minutes: the core's extraction then gave ngspice each
of its 118 MOS fingers as a device of its own; joined into the 30 devices drawn, every column run
costs half (docs/design-notes.md 3.4).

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

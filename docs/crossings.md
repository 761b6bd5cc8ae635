# MELCOR crossings

The crossings of the corner plan (../shared/architecture.md, Corners) are run once outside CI before
the corners close: conditions that lie between or past the corners of signoff/melcor.limits.toml,
where one block's worst case meets another's. Each block's shortest bench runs at each crossing:

| bench | blocks it exercises | CPU s at tt (one run, `signoff sim signoff/melcor.toml BENCH --corner tt --samples 0` under /usr/bin/time, 2026-12-23) |
|---|---|---|
| ratio | the whole column in tester mode at forced gain 8, two rows: pixel, colload, bias, the core (OTA and capacitor array), the seven ls_up, the sequencer (the comparator and ls_down run but their decision is not used) | 14.4 |
| settle | the same path, one row near the top of gain 8, then 8 us held | 10.6 |
| decide | the range decision: the core's comparator, ls_down and the sequencer's exponent flag, a dark warm-up row, a dark row and five automatic rows of a bisection | 29.5 |
| loop | the core's OTA with its capacitor array, ADC load, comparator input, pixel and load on COL (.ac, command bench melcor.loop, the loop broken at the input pair) | 9.8 (two temperatures there, the stability row's; one here) |
| noise | every block's noise at gain 8 and in the reset phase (.noise), the high gain | 7.4 |
| core_settle | the drawn core alone (OTA, capacitor array, comparator), with bias and ls_up | 5.5 (signoff/core.toml) |

The crossings are not corners of signoff/melcor.limits.toml, so they stand in configurations of their
own outside signoff/ (which CI runs in full): crossings/melcor_crossings.toml (the column benches) and
crossings/core_crossings.toml (core_settle). Both hold the cells as signoff/melcor.toml and
signoff/core.toml do: every column bench simulates the drawn core's extraction (Magic's netlist with
each device's fingers joined, build/extracted/core_merged.spice; devices as drawn and wiring
capacitance, no wire resistance) with the other blocks' schematics (pixel, colload, bias, inject,
ls_up, ls_down), and core_settle the core's own extraction alone. Neither includes a limits file,
whose corners would add up with these, and neither holds a [[spec]] row: they only run benches. The
row limits below are quoted from signoff/melcor.limits.toml and signoff/core.limits.toml; each figure
is read against them here, by hand, in the outcome. The figures are one nominal run each (no
mismatch samples).

Command: `make crossings`. It builds the cosimulation, the core's GDS and its merged extraction
(`make cosim layout extracted`), runs `signoff sim CONFIG BENCH --corner CROSSING --samples 0` once a
bench and crossing under /usr/bin/time (a bench's five runs one after the other, as they share its
run folder; two runs at most at once, `make -j 2`), and writes the part of this file between the
markers with `python3 -m melcor.crossings`.

<!-- crossings: written by python3 -m melcor.crossings; do not edit by hand -->

Figures of `make crossings` on 2026-12-23: each bench is `signoff sim CONFIG BENCH --corner CROSSING --samples 0`; the column benches simulate the extracted core (make extracted) with the other blocks' schematics, core_settle the extracted core alone; one run at a time a bench, two runs at most at once. CPU seconds are user + system of each run under /usr/bin/time.

The runs together: 445 CPU seconds (7.4 CPU minutes), 3.6 minutes of wall time.

| crossing | process, temperature, supplies, passives |
|---|---|
| x_ss_cold_3v6 | ss, -40 C, VDDA 3.6 V, VDDD 1.08 V, res wcs, cap wcs, hbt wcs |
| x_ff_hot_3v0 | ff, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs |
| x_ss_hot_bcs | ss, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs |
| x_ff_hot_wcs | ff, 125 C, VDDA 3.6 V, VDDD 1.32 V, res wcs, cap wcs, hbt wcs |
| x_fs_cold | fs, -40 C, VDDA 3.6 V, VDDD 1.08 V, typical passives |

Row limits, quoted from the locked limits files (the rows themselves are judged only by `signoff run`):

| bench | figure | row | limit | there | file |
|---|---|---|---|---|---|
| decide | trip_err_mV | decision_mismatch | at least -25, at most 25 mV | 3sigma of 30 mismatch samples there; nominal run here | signoff/melcor.limits.toml |
| ratio | gain_ratio | gain_ratio | at least 7.88, at most 8.12 |  | signoff/melcor.limits.toml |
| ratio | gain_ratio | gain_ratio_mismatch | at least 7.88, at most 8.12 | 3sigma of 30 mismatch samples there; nominal run here; corners tt, ss_cold, ss_hot, ff_hot, sf_cold there | signoff/melcor.limits.toml |
| settle | err_pct | settling_hg | at most 0.1 % |  | signoff/melcor.limits.toml |
| noise | hg_uV | noise_hg | at most 300 uV rms |  | signoff/melcor.limits.toml |
| noise | hg_uV | noise_hg_stretch | at most 200 uV rms | stretch | signoff/melcor.limits.toml |
| loop | pm_deg | stability | at least 60 deg | at temp = [-40, 125] there; the crossing's own here | signoff/melcor.limits.toml |
| core_settle | err_pct | core_settling_hg | at most 0.1 % |  | signoff/core.limits.toml |

### x_ss_cold_3v6

ss, -40 C, VDDA 3.6 V, VDDD 1.08 V, res wcs, cap wcs, hbt wcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -6.1543, dark_mv 2.743, trip_mv 63.846 | 38.6 | ran |
| ratio | gain_ratio 7.9861, gain1 1.0008, gain8 7.9928, range_step_mv -0.10562 | 17.5 | ran |
| settle | err_pct 0.00043054, drift_pct 0.0030138, swing_v 0.6968 | 13.8 | ran |
| noise | hg_uv 146.99, high_gain 7.9872, part_pixel_uv 95.56, part_core_uv 82.54, part_bias_uv 62.1, part_colload_uv 41.34 | 11.4 | ran |
| loop | pm_deg 64.62 | 5.6 | ran |
| core_settle | err_pct 0.00067537, flip_ratio 8.0255, vg_mv 0.018, swing_v 0.74033 | 6.8 | ran |

### x_ff_hot_3v0

ff, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -9.1832, dark_mv 5.377, trip_mv 60.817 | 28.2 | ran |
| ratio | gain_ratio 7.9834, gain1 1.0007, gain8 7.9893, range_step_mv -0.039002 | 16.2 | ran |
| settle | err_pct 0.00090746, drift_pct 0.16814, swing_v 0.77139 | 12.0 | ran |
| noise | hg_uv 209.06, high_gain 7.9846, part_pixel_uv 132.17, part_core_uv 117.33, part_bias_uv 88.67, part_colload_uv 66.6 | 10.2 | ran |
| loop | pm_deg 65.19 | 6.6 | ran |
| core_settle | err_pct 0.0018917, flip_ratio 7.9642, vg_mv 0.004, swing_v 0.74006 | 8.3 | ran |

### x_ss_hot_bcs

ss, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -5.9667, dark_mv 5.125, trip_mv 64.033 | 34.4 | ran |
| ratio | gain_ratio 7.9803, gain1 1.001, gain8 7.9886, range_step_mv 0.087983 | 16.3 | ran |
| settle | err_pct 0.00026604, drift_pct 0.21682, swing_v 0.75178 | 11.6 | ran |
| noise | hg_uv 211.78, high_gain 7.9848, part_pixel_uv 138.86, part_core_uv 115.6, part_bias_uv 87.29, part_colload_uv 66.43 | 8.5 | ran |
| loop | pm_deg 66.09 | 4.7 | ran |
| core_settle | err_pct 0.0018934, flip_ratio 7.9659, vg_mv 0, swing_v 0.73942 | 5.8 | ran |

### x_ff_hot_wcs

ff, 125 C, VDDA 3.6 V, VDDD 1.32 V, res wcs, cap wcs, hbt wcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -10.063, dark_mv 6.014, trip_mv 59.937 | 30.5 | ran |
| ratio | gain_ratio 7.9925, gain1 1.0007, gain8 7.9979, range_step_mv 0.18153 | 15.1 | ran |
| settle | err_pct 0.00083484, drift_pct 0.22235, swing_v 0.7187 | 11.9 | ran |
| noise | hg_uv 199.11, high_gain 7.9865, part_pixel_uv 128.71, part_core_uv 108.49, part_bias_uv 86.41, part_colload_uv 60.64 | 9.3 | ran |
| loop | pm_deg 66.35 | 5.7 | ran |
| core_settle | err_pct 0.0012144, flip_ratio 7.9423, vg_mv 0.031, swing_v 0.74111 | 7.5 | ran |

### x_fs_cold

fs, -40 C, VDDA 3.6 V, VDDD 1.08 V, typical passives.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -8.6636, dark_mv 2.917, trip_mv 61.336 | 43.4 | ran |
| ratio | gain_ratio 7.9868, gain1 1.0005, gain8 7.9904, range_step_mv -0.1893 | 22.0 | ran |
| settle | err_pct 0.0006659, drift_pct 0.00039954, swing_v 0.75086 | 16.5 | ran |
| noise | hg_uv 151.48, high_gain 7.9863, part_pixel_uv 95.27, part_core_uv 87.87, part_bias_uv 64.58, part_colload_uv 43.34 | 12.5 | ran |
| loop | pm_deg 63.08 | 7.0 | ran |
| core_settle | err_pct 0.00175, flip_ratio 8.0202, vg_mv 0.02, swing_v 0.74285 | 6.7 | ran |

<!-- crossings: end -->

## Outcome

Each figure of the tables above read against the quoted limit. No block stopped working at any
crossing: every run ended with exit 0, every operating point lay on its holds (loop, noise), and the
bisection of the decide bench converged at every crossing inside its reach, so the comparator,
ls_down and the sequencer decided both ways. No row missed; the high-gain noise stretch (200 uV,
a stretch row that gates nothing) is missed at the two hot crossings at VDDA 3.0 V.

| crossing | outcome | figures nearest their limits |
|---|---|---|
| x_ss_cold_3v6 | met | decide trip_err_mV -6.15 (+-25); loop 64.6 deg (60) |
| x_ff_hot_3v0 | met; the noise stretch missed; the decision row over 30 mismatch samples met (below) | noise 209.1 uV: met against 300, the stretch 200 missed; decide -9.18 mV nominal, mean - 3 sigma -15.93 mV over 30 samples |
| x_ss_hot_bcs | met; the noise stretch missed | noise 211.8 uV, the highest of the five: met against 300, the stretch 200 missed; gain ratio 7.9803, the lowest |
| x_ff_hot_wcs | met | decide -10.06 mV, the lowest nominal figure; noise 199.1 uV; settle drift_pct 0.22 (printed, not judged: FD's junction leakage over the 8 us hold, taken out of err_pct as in design notes 2.6) |
| x_fs_cold | met | loop 63.1 deg, the lowest margin of the five; decide -8.66 mV |

The gain ratio lies within 7.9803 to 7.9925 at every crossing (7.88 to 8.12), the settling error
within 0.0003 to 0.0019 % (the column on the extracted core, and the extracted core alone; 0.1 %),
the phase margin within 63.1 to 66.4 deg (60), the nominal trip error within -10.06 to -5.97 mV
(+-25 mV over mismatch). core_settle's flip_ratio, printed and not judged, reads 7.942 at
x_ff_hot_wcs against 7.964 to 8.026 at the other four. The figures are those of the run above
(`make crossings`, 2026-12-23, after the settle bench took qgain 5.8 fF and the decide bench its
mended reach).

### ls_down at x_fs_cold

The decide bench reads the decision through the exponent flag only. To see the down-shifter's own
timing, the deck of the x_fs_cold decide run (`signoff sim crossings/melcor_crossings.toml decide
--corner x_fs_cold --samples 0 --out DIR`, its run.sp) was run again alone with ngspice, its save
line widened to CMP, CCLK_L, CLK_H and the latch outputs (36.4 CPU s, 2026-12-23, the same trip
error, -7.54 mV; the decide bench before its reach was mended). The comparator clock's logic line rises 3.604 us into each row and CLK_H follows
0.6 ns later; a latch output crosses VDDA/2 30 to 43 ns after the logic line in every row; in the
four rows whose decision changed, CMP crosses VDDD/2 28.6 to 41.7 ns after it and holds its level
until the sequencer takes it at the clock-38 edge (3.8 us): 154 ns of margin or more at VDDD
1.08 V, -40 C (177 ns on the schematic core before).

### The range decision at x_ff_hot_3v0, over mismatch

The decision row (decide.trip_err_mV, mean and 3 sigma of 30 mismatch samples within +-25 mV) is
judged at tt in signoff/melcor.limits.toml. Its 30 samples were run at x_ff_hot_3v0, where they had
missed on the design before (mean -22.09 mV, mean - 3 sigma -31.97 mV, 2026-12-23, on the schematic
core with the first bench photodiode), with the decide bench as committed (qgain 5.8 fF, first step
17.5 mV, docs/design-notes.md 2.5):
`signoff sim crossings/melcor_crossings.toml decide --corner x_ff_hot_3v0 --samples 30 -j 3`
(2026-12-23). 29 samples ran; sample 11 stopped with "timestep too small" at 22.85 us, 45 ns after
the comparator's clock in the third row: OUT lay 6.5 mV below VTH, the latch resolved slowly (latch_n
1.39 V, latch_p 2.96 V after 45 ns), and ngspice stopped as CMPN crossed the down-shifter's threshold
(its node_b leaving 1.08 V). The same deck run alone with reltol 1e-4 (and, apart, with method=trap)
passes; at reltol 1e-4 it reads -1.85 mV (41 CPU s). Listed case: a simulator stop of the
down-shifter at VDDD 1.08 V and 125 C, not a wrong decision; the row's own 30 samples at tt and the
30 at ff_hot (`make decide-seeds`) ran without a stop. The trip errors (29 run.log files and sample
11's rerun): mean -7.35 mV, sigma 2.86 mV, mean - 3 sigma -15.93 mV, mean + 3 sigma 1.24 mV, least
-11.81 mV, greatest -1.85 mV; without sample 11, mean - 3 sigma -15.68 mV. **Met** at this crossing,
9.1 mV inside the limit.

The dark-step analysis below was made on the decide bench before its reach was mended (qgain 3.8 fF,
13 mV first step; nominal -8.28 mV here, 30 samples mean -7.85 mV, sigma 2.48 mV); the bench
photodiode's shares in it do not depend on the bench's level scale.

Nominal decide at the corners for comparison (`make decide-corners`, 2026-12-23, the bench as
committed): trip_err_mV -6.17 (tt), -5.37 (ss_cold), -6.45 (ss_hot), -6.88 (sf_cold), -10.08 (ff_hot);
the bench before its mend read -7.58 at tt and -11.17 at ss_hot, the latter at the top of its reach.

The dark step at 125 C was 20.0 mV on the design before; it is 5.38 mV now. That step came through
the first bench photodiode's 10 kOhm pinning hold, which the pinned bench photodiode of
benches/lib/drivers.spice (a charge store behind a 1 TOhm hold) has replaced. What makes the 5.38 mV
was read from a copy of the crossing's nominal decide run folder, run again with ngspice with FD, PD,
the diode's stored charge, TX and RST saved (29.5 CPU s; the same figures as the bench), and the same
for the tt run (2026-12-23). FD's capacitance, from the lit rows' charge and steps: 3.63 fF; the
column moves 0.82 times FD.

| share of the dark row's column step | x_ff_hot_3v0 | tt | kind |
|---|---|---|---|
| dark_mV, the whole step | 5.38 mV | 3.75 mV | - |
| charge that the bench photodiode gives FD in the dark row | 16.2 aC (3.7 mV) | 12.8 aC | - |
| of it: the warm-up row's lag, the diode's charge after the warm-up row less that after the dark row | 15.0 aC (282.5 less 267.5) | 11.6 aC (317.8 less 306.2) | bench: the warm-up row reads the 1.5 fC start charge |
| of it: the 1 TOhm hold's current over one row | 1.25 aC | 1.2 aC | bench, in every row alike |
| COL still settling from the pixel reset at the reset sample (0.56 mV in the next 0.1 us, time constant about 0.16 us) | about 1.2 mV | about 0.6 mV | circuit, in every row alike |
| FD's junction leakage over the 2 us between the samples (FD falls 0.04 mV/us once COL has settled, 4 to 6 us into the row) | 0.07 mV | under 0.05 mV | circuit, in every row alike |

So the dark step at 125 C is not FD's junction leakage: that is 0.07 mV of the 5.38 mV. Most of it is
the bench photodiode's lag: after every transfer the diode keeps about 280 aC (x_ff_hot_3v0; 316 aC
at tt), because TX's rising edge lifts the diode's bare node (0.3 fF) to 2.40 V, 0.6 V under TX, and
the transfer transistor then barely conducts; how much stays depends on the charge before the
transfer, so the dark row after the warm-up row's 1.5 fC gives up 15 aC that a lit row after a lit
row does not (rows 3 to 6 give up what reached the diode since the transfer before within 0.4 aC,
row 4 299.61 of 299.66 aC; row 2, the first lit row, keeps 12.7 aC back as the diode returns from
267.5 to 280 aC). The comparator sees the lit rows' steps, which lack that lag, while the bench
subtracts the dark row's, which has it: the bench subtracts about 3.4 mV of step (x_ff_hot_3v0;
2.5 mV at tt, where FD has 3.82 fF) that the lit rows do not carry, and its trip error reads lower
by about that much: conservative, towards the -25 mV limit. The decide bench's own arithmetic on
those runs' measurements, with the dark step less that lag, gives trip_err_mV -4.71 at x_ff_hot_3v0
and -4.90 at tt, against -8.28 and -7.58 as the bench reads them (a computation, not a bench). The
settling and the hold's current are in every row alike and cancel.

Not changed, since the row is met: a dark row free of the lag needs a bench photodiode that empties
below those 280 aC. The decide deck copy started emptied (qstart 1 aC) reads dark_mV 1.42 and
trip_err_mV -21.55: the first 170 aC of light in row 2 stayed in the diode (170.4 aC before TX, 170.8
after), the same lack of transfer as the emptied start at tt (design notes 3.3). With qstart 0.3 fC
it reads dark_mV 4.23, trip_err_mV -6.52 (the dark row still gives up 11.4 aC of the diode's drain).

### Notes on the tool and the benches

- tool: kind "analog" asks for a typical corner and two process extremes in every configuration, even
  one that only runs benches with `signoff sim`; crossings/core_crossings.toml therefore carries a tt
  corner that `make crossings` does not run. crossings/melcor_crossings.toml is of kind "models", as
  signoff/melcor.limits.toml is, which has no such rule.
- `signoff sim` prints no CPU time, and each call empties the bench's run folder
  (build/signoff/CONFIG.sim.BENCH), so `make crossings` makes one call a bench and crossing under
  /usr/bin/time, chains one bench's five calls, and keeps each run's log in build/crossings/ (run.log
  of a deck, command.log of the loop's command bench). The loop bench at the crossings is that of
  signoff/melcor.toml: the command bench melcor.loop on the core's extraction, at the crossing's own
  temperature (the stability row sweeps -40 and 125 C at the corners).
- The decide bench saves only COL, EXP and QSET, so the down-shifter's timing and the dark step's
  shares need a copy of the deck (above).
- settle's swing_V read 0.47 to 0.52 V at the crossings in the first run of this design (0.49 V at
  tt), below the top of the gain-8 range: the bench's 90 mV level met a qgain of 3.8 fF. The settle
  bench now uses the lit benches' 5.8 fF (docs/design-notes.md 2.13), and the run above is with it.

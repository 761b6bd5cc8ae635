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
| decide | trip_err_mv -7.5608, dark_mv 2.743, trip_mv 62.439 | 44.6 | ran |
| ratio | gain_ratio 7.9861, gain1 1.0008, gain8 7.9928, range_step_mv -0.10562 | 18.9 | ran |
| settle | err_pct 1.8996e-13, drift_pct 0.0068441, swing_v 0.46755 | 15.5 | ran |
| noise | hg_uv 146.73, high_gain 7.9872, part_pixel_uv 95.55, part_core_uv 82.08, part_bias_uv 62.1, part_colload_uv 41.33 | 8.8 | ran |
| loop | pm_deg 64.62 | 5.4 | ran |
| core_settle | err_pct 0.00067537, flip_ratio 8.0255, vg_mv 0.018, swing_v 0.74033 | 5.8 | ran |

### x_ff_hot_3v0

ff, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -8.2754, dark_mv 5.377, trip_mv 61.725 | 34.3 | ran |
| ratio | gain_ratio 7.9834, gain1 1.0007, gain8 7.9893, range_step_mv -0.039002 | 15.2 | ran |
| settle | err_pct 0.0017288, drift_pct 0.25337, swing_v 0.52059 | 12.6 | ran |
| noise | hg_uv 208.25, high_gain 7.9846, part_pixel_uv 132.15, part_core_uv 115.95, part_bias_uv 88.66, part_colload_uv 66.55 | 9.3 | ran |
| loop | pm_deg 65.19 | 7.3 | ran |
| core_settle | err_pct 0.0018917, flip_ratio 7.9642, vg_mv 0.004, swing_v 0.74006 | 9.4 | ran |

### x_ss_hot_bcs

ss, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -7.4884, dark_mv 5.125, trip_mv 62.512 | 29.6 | ran |
| ratio | gain_ratio 7.9803, gain1 1.001, gain8 7.9886, range_step_mv 0.087983 | 15.1 | ran |
| settle | err_pct 0.0011822, drift_pct 0.32825, swing_v 0.50754 | 10.6 | ran |
| noise | hg_uv 211.16, high_gain 7.9848, part_pixel_uv 138.85, part_core_uv 114.51, part_bias_uv 87.28, part_colload_uv 66.39 | 8.7 | ran |
| loop | pm_deg 66.09 | 5.4 | ran |
| core_settle | err_pct 0.0018934, flip_ratio 7.9659, vg_mv 0, swing_v 0.73942 | 6.3 | ran |

### x_ff_hot_wcs

ff, 125 C, VDDA 3.6 V, VDDD 1.32 V, res wcs, cap wcs, hbt wcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -9.3634, dark_mv 6.014, trip_mv 60.637 | 34.5 | ran |
| ratio | gain_ratio 7.9925, gain1 1.0007, gain8 7.9979, range_step_mv 0.18153 | 15.0 | ran |
| settle | err_pct 0.00040808, drift_pct 0.33177, swing_v 0.4901 | 16.4 | ran |
| noise | hg_uv 198.82, high_gain 7.9865, part_pixel_uv 128.71, part_core_uv 107.99, part_bias_uv 86.41, part_colload_uv 60.62 | 8.5 | ran |
| loop | pm_deg 66.35 | 5.5 | ran |
| core_settle | err_pct 0.0012144, flip_ratio 7.9423, vg_mv 0.031, swing_v 0.74111 | 5.1 | ran |

### x_fs_cold

fs, -40 C, VDDA 3.6 V, VDDD 1.08 V, typical passives.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -7.5422, dark_mv 2.917, trip_mv 62.458 | 41.2 | ran |
| ratio | gain_ratio 7.9868, gain1 1.0005, gain8 7.9904, range_step_mv -0.1893 | 19.4 | ran |
| settle | err_pct 0.0013878, drift_pct 0.0049564, swing_v 0.5044 | 14.1 | ran |
| noise | hg_uv 150.92, high_gain 7.9863, part_pixel_uv 95.26, part_core_uv 86.93, part_bias_uv 64.58, part_colload_uv 43.32 | 8.9 | ran |
| loop | pm_deg 63.08 | 6.3 | ran |
| core_settle | err_pct 0.00175, flip_ratio 8.0202, vg_mv 0.02, swing_v 0.74285 | 6.3 | ran |

<!-- crossings: end -->

## Outcome

Each figure of the tables above read against the quoted limit. No block stopped working at any
crossing: every run ended with exit 0, every operating point lay on its holds (loop, noise), and the
bisection of the decide bench converged at every crossing inside its reach, so the comparator,
ls_down and the sequencer decided both ways. No row missed; the high-gain noise stretch (200 uV,
a stretch row that gates nothing) is missed at the two hot crossings at VDDA 3.0 V.

| crossing | outcome | figures nearest their limits |
|---|---|---|
| x_ss_cold_3v6 | met | decide trip_err_mV -7.56 (+-25); loop 64.6 deg (60) |
| x_ff_hot_3v0 | met; the noise stretch missed; the decision row over 30 mismatch samples met (below) | noise 208.3 uV: met against 300, the stretch 200 missed; decide -8.28 mV nominal, mean - 3 sigma -15.27 mV over 30 samples |
| x_ss_hot_bcs | met; the noise stretch missed | noise 211.2 uV, the highest of the five: met against 300, the stretch 200 missed; gain ratio 7.9803, the lowest |
| x_ff_hot_wcs | met | decide -9.36 mV, the lowest nominal figure; noise 198.8 uV; settle drift_pct 0.33 (printed, not judged: FD's junction leakage over the 8 us hold, taken out of err_pct as in design notes 2.6) |
| x_fs_cold | met | loop 63.1 deg, the lowest margin of the five; decide -7.54 mV |

The gain ratio lies within 7.9803 to 7.9925 at every crossing (7.88 to 8.12), the settling error
within 0.0004 to 0.0019 % (the column on the extracted core, and the extracted core alone; 0.1 %),
the phase margin within 63.1 to 66.4 deg (60), the nominal trip error within -9.36 to -7.49 mV
(+-25 mV over mismatch). core_settle's flip_ratio, printed and not judged, reads 7.942 at
x_ff_hot_wcs against 7.964 to 8.026 at the other four.

settle at x_ss_cold_3v6 prints err_pct 1.9e-13: OUT moved 32 uV and COL 4 uV over the hold, and the
deck's measurements, read to the microvolt, make the corrected error zero. The same deck rerun with
ngspice in a copy of its run folder, OUT and COL written out (2026-12-23), gives 0.8 uV,
0.0002 % of the 0.468 V output: met either way.

### ls_down at x_fs_cold

The decide bench reads the decision through the exponent flag only. To see the down-shifter's own
timing, the deck of the x_fs_cold decide run (`signoff sim crossings/melcor_crossings.toml decide
--corner x_fs_cold --samples 0 --out DIR`, its run.sp) was run again alone with ngspice, its save
line widened to CMP, CCLK_L, CLK_H and the latch outputs (36.4 CPU s, 2026-12-23, the same trip
error, -7.54 mV). The comparator clock's logic line rises 3.604 us into each row and CLK_H follows
0.6 ns later; a latch output crosses VDDA/2 30 to 43 ns after the logic line in every row; in the
four rows whose decision changed, CMP crosses VDDD/2 28.6 to 41.7 ns after it and holds its level
until the sequencer takes it at the clock-38 edge (3.8 us): 154 ns of margin or more at VDDD
1.08 V, -40 C (177 ns on the schematic core before).

### The range decision at x_ff_hot_3v0, over mismatch

The decision row (decide.trip_err_mV, mean and 3 sigma of 30 mismatch samples within +-25 mV) is
judged at tt in signoff/melcor.limits.toml. Its 30 samples were run at x_ff_hot_3v0, where they had
missed on the design before (mean -22.09 mV, mean - 3 sigma -31.97 mV, 2026-12-23, on the schematic
core with the first bench photodiode):
`signoff sim crossings/melcor_crossings.toml decide --corner x_ff_hot_3v0 --samples 30 -j 2`
(2026-12-23, 846 CPU s, 28.2 CPU s a sample, 7.2 minutes). The trip errors of the 30 samples (read
from each sample's run.log): mean -7.85 mV, sigma 2.48 mV, mean - 3 sigma -15.27 mV, mean + 3 sigma
-0.42 mV, least -12.01 mV, greatest -3.54 mV; no sample below -25 mV. **Met** at this crossing,
9.7 mV inside the limit. dark_mV varies by 0.05 mV (sigma) over the samples: the spread is the
comparator's and the OTA's offset.

Nominal decide at the corners for comparison (`signoff sim signoff/melcor.toml decide --corner C
--samples 0`, 2026-12-23): tt dark_mV 3.75, trip_err_mV -7.58 (29.5 CPU s); ss_hot 5.22, -11.17
(32.1 CPU s). The trip error lies 2.4 to 4.8 mV below minus dark_mV at the crossings (3.8 at tt, 6.0
at ss_hot): the rest of the offset at the decision.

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
- settle's swing_V, 0.47 to 0.52 V at the crossings (0.49 V at tt, `signoff sim signoff/melcor.toml
  settle --corner tt --samples 0`, 2026-12-23), lies below the 0.76 V top of the gain-8 range: the
  bench's 90 mV level gives less step with the pinned bench photodiode than the 0.63 to 0.87 V of the
  crossings' run on the first one.

# MELCOR crossings

The crossings of the corner plan (../shared/architecture.md, Corners) are run once outside CI before
the corners close: conditions that lie between or past the corners of signoff/melcor.limits.toml,
where one block's worst case meets another's. Each block's shortest bench runs at each crossing:

| bench | blocks it exercises | CPU s at tt (one run, `signoff sim signoff/melcor.toml BENCH --corner tt --samples 0` under /usr/bin/time, 2026-12-23) |
|---|---|---|
| ratio | the whole column in tester mode at forced gain 8, three rows: pixel, colload, bias, ota, caparray, the seven ls_up, the sequencer (the comparator and ls_down run but their decision is not used) | 65.5 |
| settle | the same path, one row near the top of gain 8, then 8 us held | 29.3 |
| decide | the range decision: comparator, ls_down and the sequencer's exponent flag, six automatic rows of a bisection | 93.9 |
| loop | ota with caparray, ADC load, comparator input, pixel and load on COL (.ac) | 15.8 (two temperatures there; one here) |
| noise | every block's noise at gain 8 and in the reset phase (.noise), the high gain | 17.0 |
| core_settle | the drawn core (ota, caparray, comparator), extracted from layout/core.py, with bias and ls_up | 13.6 |

The crossings are not corners of signoff/melcor.limits.toml, so they stand in configurations of their
own outside signoff/ (which CI runs in full): crossings/melcor_crossings.toml (the column benches, on
the schematic) and crossings/core_crossings.toml (core_settle, on the extracted core). Neither
includes a limits file, whose corners would add up with these, and neither holds a [[spec]] row:
they only run benches. The row limits below are quoted from signoff/melcor.limits.toml and
signoff/core.limits.toml; each figure is read against them here, by hand, in the outcome. The figures
are one nominal run each (no mismatch samples).

Command: `make crossings` (2026-12-23). It builds the cosimulation and the core's GDS, runs
`signoff sim CONFIG BENCH --corner CROSSING --samples 0` once a bench and crossing under
/usr/bin/time (a bench's five runs one after the other, as they share its run folder; two runs at most
at once, `make -j 2`), and writes the part of this file between the markers with
`python3 -m melcor.crossings`.

The run below was made before the reference line's share (docs/design-notes.md 2.13), the ratio
levels of 10 and 40 mV, the 6 um pixel with its pinned bench photodiode, the down-shifter's wiring,
the five-row decide bench and the shielded core; it has not been repeated since.

<!-- crossings: written by python3 -m melcor.crossings; do not edit by hand -->

Figures of `make crossings` on 2026-12-23: each bench is `signoff sim CONFIG BENCH --corner CROSSING --samples 0` on the schematic (core_settle: on the extracted core), one run at a time a bench, two runs at most at once. CPU seconds are user + system of each run under /usr/bin/time.

The runs together: 990 CPU seconds (16.5 CPU minutes), 8.4 minutes of wall time.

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
| decide | trip_err_mv -3.7965, dark_mv 0.605, trip_mv 66.204 | 97.4 | ran |
| ratio | gain_ratio 7.988, gain1 1.0001, gain8 7.989, range_step_mv -0.25415 | 78.5 | ran |
| settle | err_pct 0.00063635, drift_pct 0.001909, swing_v 0.62859 | 30.4 | ran |
| noise | hg_uv 145.03, high_gain 7.9871, part_pixel_uv 111.13, part_ota_uv 57.94, part_caparray_uv 60.33 | 13.4 | ran |
| loop | pm_deg 67.002, f_unity 2.0793e+06..1.6597e+07, phase_unity -113..-86.618 | 7.7 | ran |
| core_settle | err_pct 0.00054031, flip_ratio 8.0101, vg_mv 0.018, swing_v 0.74032 | 13.7 | ran |

### x_ff_hot_3v0

ff, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -21.32, dark_mv 20.036, trip_mv 48.68 | 77.0 | ran |
| ratio | gain_ratio 7.9836, gain1 1.0003, gain8 7.986, range_step_mv -0.41293 | 51.0 | ran |
| settle | err_pct 0.0011527, drift_pct 0.11597, swing_v 0.8675 | 25.1 | ran |
| noise | hg_uv 202.44, high_gain 7.9842, part_pixel_uv 150.48, part_ota_uv 82.45, part_caparray_uv 85.63 | 13.8 | ran |
| loop | pm_deg 67.489, f_unity 1.6697e+06..1.2373e+07, phase_unity -112.51..-86.683 | 7.3 | ran |
| core_settle | err_pct 0.0017566, flip_ratio 7.95, vg_mv 0.004, swing_v 0.74005 | 13.5 | ran |

### x_ss_hot_bcs

ss, 125 C, VDDA 3.0 V, VDDD 1.08 V, res bcs, cap bcs, hbt bcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -17.763, dark_mv 16.829, trip_mv 52.237 | 71.8 | ran |
| ratio | gain_ratio 7.9846, gain1 1.0002, gain8 7.9865, range_step_mv -0.31792 | 53.4 | ran |
| settle | err_pct 0.0014451, drift_pct 0.16041, swing_v 0.83039 | 23.0 | ran |
| noise | hg_uv 209.1, high_gain 7.9849, part_pixel_uv 160.37, part_ota_uv 81.06, part_caparray_uv 84.96 | 17.6 | ran |
| loop | pm_deg 68.583, f_unity 1.6276e+06..1.1884e+07, phase_unity -111.42..-86.571 | 8.7 | ran |
| core_settle | err_pct 0.0017582, flip_ratio 7.9891, vg_mv 0, swing_v 0.7394 | 11.6 | ran |

### x_ff_hot_wcs

ff, 125 C, VDDA 3.6 V, VDDD 1.32 V, res wcs, cap wcs, hbt wcs.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -15.322, dark_mv 12.534, trip_mv 54.678 | 67.3 | ran |
| ratio | gain_ratio 7.9875, gain1 1.0001, gain8 7.9886, range_step_mv -0.38479 | 43.4 | ran |
| settle | err_pct 0.00054814, drift_pct 0.17266, swing_v 0.72974 | 20.3 | ran |
| noise | hg_uv 192.46, high_gain 7.9862, part_pixel_uv 145.89, part_ota_uv 77.11, part_caparray_uv 78.8 | 10.4 | ran |
| loop | pm_deg 68.508, f_unity 1.4098e+06..1.1137e+07, phase_unity -111.49..-86.431 | 6.0 | ran |
| core_settle | err_pct 0.0010795, flip_ratio 7.9151, vg_mv 0.031, swing_v 0.7411 | 9.9 | ran |

### x_fs_cold

fs, -40 C, VDDA 3.6 V, VDDD 1.08 V, typical passives.

| bench | figures as printed | CPU s | run |
|---|---|---|---|
| decide | trip_err_mv -4.7055, dark_mv 1.742, trip_mv 65.294 | 91.9 | ran |
| ratio | gain_ratio 7.9864, gain1 1.0002, gain8 7.9876, range_step_mv -0.30591 | 63.5 | ran |
| settle | err_pct 0.00099361, drift_pct 0.00014195, swing_v 0.7045 | 28.4 | ran |
| noise | hg_uv 146.68, high_gain 7.9862, part_pixel_uv 108.84, part_ota_uv 61.87, part_caparray_uv 63.52 | 15.3 | ran |
| loop | pm_deg 65.449, f_unity 2.2816e+06..1.8488e+07, phase_unity -114.55..-86.829 | 8.5 | ran |
| core_settle | err_pct 0.0016154, flip_ratio 8.0131, vg_mv 0.02, swing_v 0.74284 | 9.9 | ran |

<!-- crossings: end -->

## Outcome

Each figure of the tables above read against the quoted limit. No block stopped working at any
crossing: every run ended, every operating point lay on its holds (loop, noise), and the bisection of
the decide bench converged at every crossing, so the comparator, ls_down and the sequencer decided
both ways in every row.

| crossing | outcome | figures nearest their limits |
|---|---|---|
| x_ss_cold_3v6 | met | decide trip_err_mV -3.80 (+-25); noise 145.0 uV (stretch 200 met) |
| x_ff_hot_3v0 | met on the nominal run; the decision row missed over mismatch (below); the noise stretch missed | decide trip_err_mV -21.32, 3.7 mV inside -25 (see below); noise 202.4 uV: met against 300, the stretch 200 missed (stretch rows gate nothing) |
| x_ss_hot_bcs | met; the noise stretch missed | noise 209.1 uV, the highest of the five: met against 300, the stretch 200 missed; decide -17.76 mV |
| x_ff_hot_wcs | met | decide -15.32 mV; noise 192.5 uV; settle drift_pct 0.17 (printed, not judged: FD's junction leakage over the 8 us hold, taken out of err_pct as in design notes 2.6) |
| x_fs_cold | met | decide -4.71 mV; loop 65.4 deg, the lowest margin of the five |

The gain ratio lies within 7.9836 to 7.9880 at every crossing (7.88 to 8.12), the settling error
within 0.0005 to 0.0018 % (column on the schematic core and the extracted core alone; 0.1 %), the
phase margin within 65.4 to 68.6 deg (60). core_settle's flip_ratio, printed and not judged, reads
7.915 at x_ff_hot_wcs against 7.95 to 8.01 at the other four.

### ls_down at x_fs_cold

The decide bench reads the decision through the exponent flag only. To see the down-shifter's own
timing, the deck of the x_fs_cold decide run (build/signoff/melcor_crossings.sim.decide/spec/decide/x_fs_cold/run.sp)
was run again alone with ngspice, its save line widened to CMP, CCLK_L, CLK_H and the latch outputs
(72.6 CPU s, 2026-12-23). The comparator clock's logic line rises 3.604 us into each row; a latch
output crosses VDDA/2 13 to 19 ns later in every row; in the two rows whose decision changed, CMP
crosses VDDD/2 18.3 ns (rising) and 15.2 ns (falling) after the clock line, and holds its level
until the sequencer takes it at the clock-38 edge (3.8 us): 177 ns of margin at VDDD 1.08 V, -40 C.
The trip error of that run equals the bench's, -4.71 mV.

### The range decision at hot crossings, over mismatch

The decision row (decide.trip_err_mV, 3 sigma of 30 mismatch samples about the mean within +-25 mV)
is judged at tt in signoff/melcor.limits.toml. Its nominal figure lies 3.7 mV inside the limit at
x_ff_hot_3v0, so its 30 samples were run there once, outside the target:
`signoff sim crossings/melcor_crossings.toml decide --corner x_ff_hot_3v0 --samples 30 -j 2`
(2026-12-23, 1909 CPU s, 63.6 CPU s a sample). The trip errors of the 30 samples (read from each
sample's run.log): mean -22.09 mV, sigma 3.29 mV, mean - 3 sigma -31.97 mV, mean + 3 sigma -12.21 mV,
least -29.31 mV, greatest -13.45 mV; 6 of the 30 samples lie below -25 mV. **Missed** at this crossing.

The trip error follows the dark row's column step, which the comparator sees and the ADC's reading
does not: trip_err_mV lies 0.9 to 3.2 mV below minus dark_mV at every crossing (dark step 0.6 and 1.7 mV
cold, 12.5 to 20.0 mV hot). For comparison, the nominal decide bench at the two hot corners of
signoff/melcor.toml (`signoff sim signoff/melcor.toml decide --corner ss_hot,ff_hot -j 2 --samples 0`,
2026-12-23): ss_hot dark 14.8 mV, trip error -17.0 mV; ff_hot dark 14.2 mV, trip error -16.0 mV.

Where the dark step comes from was run outside the project, on copies of the crossing's decide deck
with ngspice alone (2026-12-23, x_ff_hot_3v0, 17 to 19 CPU s for two rows, 72 to 76 CPU s for the whole
deck):

| deck copy | dark step, COL | dark step, FD | trip_err_mV |
|---|---|---|---|
| as the bench (two rows) | 20.04 mV | 23.65 mV | - |
| the bench photodiode's pinning hold only pulls up, never sinks (two rows) | 0.18 mV | 0.08 mV | - |
| the same, whole deck | 0.21 mV | - | -54.57 (tt: -60.58) |
| the hold engaged below 0.5 vhigh in place of 0.9 vhigh, whole deck | 0.22 mV | - | -20.39 (tt: -15.98) |

In the bench's dark row FD rises 68.6 mV while TX is high and falls 73.9 mV at its fall, then 18.0 mV
more while COL settles. The bench photodiode (benches/lib/drivers.spice) re-engages its 10 kOhm hold
to the pinning level at TX = 0.9 vhigh, while the transfer gate still conducts at 125 C, so the hold
gives FD electrons that an empty pinned diode does not have. Both variants remove the dark step, but
neither is a usable photodiode: the first moves the trip error to -54.6 mV, the second leaves it at
-20.4 mV (the lit rows carry a share of the same kind), and the whole trip error is not separated. No column
block was found to be the cause, so no circuit is changed; the bench photodiode stays open (design
notes 2.11).

### Notes on the tool and the benches

- tool: kind "analog" asks for a typical corner and two process extremes in every configuration, even
  one that only runs benches with `signoff sim`; crossings/core_crossings.toml therefore carries a tt
  corner that `make crossings` does not run. crossings/melcor_crossings.toml is of kind "models", as
  signoff/melcor.limits.toml is, which has no such rule.
- `signoff sim` prints no CPU time, and each call empties the bench's run folder
  (build/signoff/CONFIG.sim.BENCH), so `make crossings` makes one call a bench and crossing under
  /usr/bin/time, chains one bench's five calls, and keeps each run.log in build/crossings/.
- The decide bench saves only COL, EXP and QSET, so the down-shifter's timing needs a copy of the deck
  (above); saving CMP and printing its settling time before the clock-38 edge would let the bench
  show it.

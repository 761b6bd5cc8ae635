# MELCOR: low-noise HDR pixel column readout, IHP SG13G2

MELCOR is one column of an automotive HDR image-sensor readout. Every correlated double sample picks
its own column gain, 1 or 8, from its own level: a sample below the range threshold is amplified
eight times before the ADC takes it, and an exponent flag tells the ADC which gain it got. Noise
therefore follows the signal (the analog floating-point technique of "CMOS Low-Power Analog Circuit
Design", Enz and Vittoz, section 1.2.6.2). The full scale is 0.8 V at the pixel output at gain 1.

## 1 Block diagram

```
            VDDA                        VREF        VTH
             |                           |           |
  PD --TX--[FD]--SF--RS--+-- COL --||Cin--+--VG--[OTA-]--+-- OUT --> 1 pF (ADC)
  (bench)   |  RST(boost) |  2 pF           |     [OTA+]--VREF
   INJ--||Cinj           [colload]          +--||Cf1-------+
   (inject)               (VBNL, VBNC)      +--||Cf7--F7---+ G1 (TG)
                                            |          '-- G8 -- VREF
                                            +--CDS reset---+
  edge: IREF -> [bias] -> VBN VBNL VBNC VBP VBPC; VREF buffer    OUT, VTH -> [comparator] -> ls_down -> seq
  seq (1.2 V) -> ls_up -> G1_H/G1_HB G8_H (column); -> [ctrl_driver] -> RST_H CLK_H INJ_H/INJ_HB (edge)
  seq -> [row_driver] -> RST (boosted) TX RS (array side)
```

The blocks are hand-written SPICE subcircuits on sg13_hv devices and cap_cmim capacitors, one a file
in `circuits/`; `circuits/column.spice` joins what one column owns, and every bench brings the shared
lines in as the column's share of each (`benches/lib/edge.spice`, docs/design-notes.md 2.19). The sequencer is synthesisable SystemVerilog
(`rtl/seq.sv`) and runs inside every transient bench through ngspice's d_cosim with Icarus Verilog.

| block | file | function |
|---|---|---|
| pixel | circuits/pixel.spice | 4T pixel on a 6.0 um pitch: reset, transfer, source follower, row select |
| colload | circuits/colload.spice | cascoded 5 uA column sink |
| bias | circuits/bias.spice | at the array's edge: filtered 1 uA references and one master a line (VBN, VBNL, VBNC, VBP, VBPC) driving 960 columns within 0.2 us |
| ctrl_driver | circuits/ctrl_driver.spice | at the array's edge: shifters and drivers of the column controls (CDS reset, comparator clock, injection) |
| row_driver | circuits/row_driver.spice | at the array's side: RST (boosted), TX and RS of a pixel row |
| ota | circuits/ota.spice | single-stage folded cascode, PMOS input, load-compensated |
| caparray | circuits/caparray.spice | Cin 8, Cf1 1, Cf7 7 units of 125 fF; CDS reset, G1 and G8 switches |
| comparator | circuits/comparator.spice | input pair and clocked regenerative latch |
| inject | circuits/inject.spice | 2.2 fF test capacitor onto FD, bottom plate switched |
| ls_up | circuits/ls_up.spice | cross-coupled 1.2 V to 3.3 V shifter: G1 and G8 in the column, the shared lines' at the edge |
| ls_down | circuits/ls_down.spice | latch outputs back to 1.2 V |
| core | circuits/core.spice | ota, caparray and comparator as one drawn cell (layout/core.py) |
| seq | rtl/seq.sv | row timing, range decision, gain flip, exponent flag, tester mode |

## 2 Results

The core (OTA, capacitor array and comparator) is drawn by `layout/core.py` (`make layout` writes
build/gds/core.gds; a picture is in docs/plots/core_layout.png). Every column bench simulates its
extraction (devices as drawn and wiring capacitance, no wire resistance) with the other blocks'
schematics; `signoff/core.toml` judges the core alone (DRC, LVS, settling on its extraction). The
noise figure is an estimate from .noise per phase plus sampled kT/C, reported as its random part (the
column's own devices) and its row part (what every column of a row shares: the edge's bias generator
and reference buffer, IREF, the supplies, the row and control drivers, each on its whole line). Every
shared line reaches a bench as the column's share of it (docs/design-notes.md 2.19), and a bench of
two columns, each half of the row, measures the banding that a bright half of a row makes in a dark
one (docs/design-notes.md 2.20). Row noise and banding are rows of the project's own in
signoff/melcor.toml, at 20 uV each. A
real-number SystemVerilog model of the column (model/melcor_column.sv) takes its parameters from block
runs that the model bench makes at each corner, and is compared with the transistors' input ramp at tt.
The sequencer has a self-checking bench around the model and a reset test in Icarus (tb/), and goes
through the kit's stock OpenROAD flow (flow/). docs/datasheet.md is the datasheet. Rows
not met, and parts not built, are listed in `signoff/pending`, which CI prints; docs/review.md has
the margin of every row.

<!-- results: written by python3 -m melcor.results_table; do not edit by hand -->

Figures of bash .ci/run on a clean clone with an empty HOME on 2026-12-25 (commit ddc3ed3; signoff run signoff/core.toml SIGNOFF PASS, signoff/melcor.toml SIGNOFF OPEN with row_noise in signoff/pending), with the extracted core (its fingers joined, make extracted), the other column blocks' and the edge blocks' schematics, at the corners tt, ss_cold, ss_hot, sf_cold and ff_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-gain input-referred noise at the pixel output, whole column with the extracted core; an estimate from .noise per phase plus sampled kT/C over the CDS band | at most 300 | 216.71 | uV rms | ff_hot | 147.86 | 216.71 | met on the schematic |
| stretch: high-gain input-referred noise | at most 200 | 216.71 | uV rms | ff_hot | 147.86 | 216.71 | missed on the schematic (stretch) |
| high-to-low gain ratio, untrimmed: 8 within 1.5%, over corners | at least 7.88, at most 8.12 | 7.9794 |  | ff_hot | 7.9794 | 7.9829 | met on the schematic |
| high-to-low gain ratio, untrimmed: 8 within 1.5%, mean and 3 sigma over mismatch at every corner | at least 7.88, at most 8.12 | 7.9581 |  | ff_hot, 3sigma of 30 samples | 7.9581 | 8.0018 | met on the schematic |
| high-gain settling error 2 us after the gain flip, % of the high-gain output, extracted core | at most 0.1 | 0.0021812 | % | ss_hot | 0.00013742 | 0.0021812 | met on the schematic |
| low-gain nonlinearity from floating diffusion to output, endpoint fit over the 0.8 V swing | at most 1 | 0.14523 | % FS | ff_hot | 0.084563 | 0.14523 | met on the schematic |
| stretch: low-gain nonlinearity | at most 0.5 | 0.14523 | % FS | ff_hot | 0.084563 | 0.14523 | met on the schematic (stretch) |
| ramp points clipped at either gain across the full input ramp, whole column | at most 0 | 0 | points | tt | 0 | 0 | met on the schematic |
| ramp points outside +-25 mV of the threshold whose gain is wrong, whole column | at most 0 | 0 | points | tt | 0 | 0 | met on the schematic |
| trip point of the range decision less the threshold, pixel-referred: mean and 3 sigma over mismatch within +-25 mV | at least -25, at most 25 | -15.414 | mV | tt, 3sigma of 30 samples | -15.414 | -0.91921 | met on the schematic |
| gain ratio from the injection procedure against the ratio measured directly with forced gain | at most 0.5 | 0.13903 | % | tt | 0.008389 | 0.13903 | met on the schematic |
| mean power of the column's transistors from VDDA and VDDD over one 6.4 us row; the sequencer's standard cells are reported by the flow | at most 250 | 149.48 | uW | tt | 149.48 | 149.48 | met on the schematic |
| worst error of the reconstructed column step (output over chosen gain) on four rows, with the right exponent flag | at most 1 | 0.022368 | % FS | tt | 0.022368 | 0.022368 | met on the schematic |
| the whole column at every corner and at both VDDA extremes | at most 1 | 0.05576 | % FS | ss_hot vdd=3.6 | 0.018274 | 0.05576 | met on the schematic |
| worst phase margin of the CDS amplifier at unity, gain-1 and gain-8 feedback | at least 60 | 61.6 | deg | ff_hot temp=-40 | 61.6 | 67.62 | met |
| largest difference at the output, model with noise off against transistors, full input ramp | at most 4 | 0.126 | mV | tt | 0.126 | 0.126 | met on the schematic |
| dynamic range reported by the model: full scale over high-gain noise | at least 68 | 71.157 | dB | ff_hot | 71.157 | 74.478 | met on the schematic |
| failures of the self-checking sequencer bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast, 5% derate | at least 0 | 78.975 | ns | tt | 78.975 | 78.975 | met |
| worst hold slack, slow and fast, 5% derate | at least 0 | 0.168 | ns | tt | 0.168 | 0.168 | met |
| router violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| row noise at the pixel output, high gain: the part of the noise estimate that every column of a row shares (edge bias generator and line masters, VREF's buffer, IREF, supplies, row and control drivers), each element's noise taken on its whole line; an estimate from .noise per phase | at most 20 | 89.8 | uV rms | ff_hot | 68.04 | 89.8 | missed on the schematic |
| banding: the largest shift of a dark column at gain 8 that a bright half of the row makes, in its row or in the next, pixel-referred, against a null run of the same rows all dark | at most 20 | 6 | uV | sf_cold | 6 | 6 | met on the schematic |

<!-- results: end -->

## 3 Use

Two commands set up and run everything on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `bash .ci/run` | installs what the tests use and runs `make test`: the cosimulation build, pytest, `signoff run` on every configuration in `signoff/`, and the pending list |
| `make` | the main job: the whole column at tt (`signoff sim signoff/melcor.toml column --corner tt`), its figures, and a picture of its 30 mV row in `build/plots/column_row.png` |

`make sim BENCH=ratio CORNER=tt` runs one bench at one corner while working. The gain ratio and the
range decision run in CI on short benches of the core (benches/ratio.sp, benches/decide.sp: the core
with the column's bias, references and switch lines, COL through the pixel's 40 kOhm onto the 2 pF
line); `make ratio-column` and `make decide-column` (CORNER, SAMPLES) run the whole column's decks of
the same figures from column/melcor_column.toml, outside CI, and `make equivalence` compares the two at
tt and each row's worst corner (docs/design-notes.md 2.18). `make crossings` runs each
block's shortest bench once at the five crossings of the corner plan (outside CI, about 7.5 CPU-minutes)
and writes their figures into `docs/crossings.md`. `make decide-corners` runs the range decision at
every corner without mismatch, and `make decide-seeds DECIDE_WORST=CORNER` its 30 seeds at one corner
(both outside CI, on the core's short bench), `make banding-corners` the banding bench at every corner
(CI runs it at sf_cold, where it is largest), and `make ramp-3v0` the ramp at VDDA 3.0 V at tt, sf_cold
and ff_hot. `make extracted` writes the netlist of the drawn core that the column benches simulate:
Magic's extraction (`signoff extract`) with each device's fingers joined (melcor/merge.py).
`make sim BENCH=model CORNER=tt` makes the model's block runs at one corner, writes its parameters and
compares the model with the transistors' input ramp; `make sim BENCH=logic` and `make sim BENCH=flow`
run the sequencer's benches and its OpenROAD flow. `make datasheet RUN=DIR NAME="..."` refills the rows
table of docs/datasheet.md from DIR/spec/table.md and redraws every picture in it from that run
(melcor/datasheet_plots.py, melcor/plot_row.py, the flow bench's routed sequencer and the core's
layout), rerunning DIR's settle deck at tt with its waveforms written.

The project needs `signoff` (installed on the machine) as its sign-off tool: it runs the benches at
every corner of `signoff/melcor.limits.toml`, with mismatch where a row asks for it, and holds each
figure to the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The machine also provides ngspice 45 with d_cosim, Icarus Verilog 13, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`; `.ci/run` checks
for them and stops if one is missing.

## 4 Files

| folder | contents |
|---|---|
| circuits/ | one block a file, and the column |
| rtl/ | sequencer and its d_cosim wrappers (one column; four columns for the banding bench, since one Icarus image serves a run) |
| model/ | real-number SystemVerilog model of the column and its row-file bench with the sequencer |
| benches/ | one ngspice deck a bench; bench models in benches/lib/ |
| melcor/ | measurements: row reader, noise estimate, injection procedure (gain_ratio.py, which returns no ratio, exits non-zero and names the file and line or gain when the records are not UTF-8 text, a row's field count differs from the header's, a column is missing or repeated, a value is not a finite number, a gain is neither 1 nor 8, a gain has fewer than three points or is absent, a fit's rms residual exceeds 5 % of its samples' rms spread, a slope is under 100 times its standard error, or the ratio lies outside 7.2 to 8.8), loop break, model bench, flow figures, crossings, equivalence of the short benches, margins and run-time tables, plots and datasheet curves; the extracted netlist's finger joiner |
| tb/ | sequencer benches in Icarus: around the model, reset test, row trace, the sequencer alone |
| flow/ | the sequencer through the kit's stock OpenROAD flow, and its timing script |
| tests/ | pytest; cases/ holds the project's own test inputs, faults/ the planted faults |
| signoff/ | configuration, the locked limits copy, the pending list |
| crossings/ | configurations of the crossings, run by `make crossings`, not by CI |
| column/ | configuration of the whole column's ratio and decision decks beside the core's short benches, run by `make ratio-column`, `make decide-column` and `make equivalence`, not by CI |
| layout/ | klayout.db script of the core |
| docs/ | datasheet, design notes, review table with the margins, crossings, plots |

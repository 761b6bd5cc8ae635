# MELCOR column readout: datasheet

MELCOR is one column of an automotive HDR image-sensor readout in IHP SG13G2. A four-transistor pixel
drives a 2 pF column line, and a capacitive-feedback CDS amplifier passes every correlated double
sample to the ADC at a gain of 1 or 8. A range comparator picks the gain for each sample from its own
level: a sample below the range threshold (70 mV at the pixel output) is amplified eight times, and the
exponent flag tells the ADC which gain it got. Noise therefore follows the signal (the analog
floating-point technique of "CMOS Low-Power Analog Circuit Design", Enz and Vittoz, section 1.2.6.2).
The full scale is 0.8 V at the pixel output at gain 1. Every figure in this datasheet names the run that
made it and whether it comes from the schematic, the extracted core or a model.

## 1 Design

### 1.1 Blocks

The analog blocks are SPICE subcircuits on sg13_hv devices and cap_cmim capacitors; the sequencer is
synthesisable SystemVerilog for sg13g2_stdcell. The blocks are listed in the following table.

| block | file | where | function |
|---|---|---|---|
| pixel | circuits/pixel.spice | array | 4T pixel on a 6.0 um pitch: reset 0.3/0.6 um, transfer 1.0/0.6 um, follower 0.5/1.2 um, row select 2.0/0.6 um |
| inject | circuits/inject.spice | array | 2.2 fF test capacitor onto the floating diffusion, bottom plate switched |
| colload | circuits/colload.spice | column | cascoded 5 uA column sink |
| ota | circuits/ota.spice | column | single-stage folded cascode, PMOS input, compensated by its load |
| caparray | circuits/caparray.spice | column | Cin 8, Cf1 1 and Cf7 7 units of 125 fF; CDS reset, G1 and G8 switches |
| comparator | circuits/comparator.spice | column | input pair and clocked regenerative latch |
| core | circuits/core.spice, layout/core.py | column | ota, caparray and comparator drawn as one cell |
| ls_up, ls_down | circuits/ls_up.spice, circuits/ls_down.spice | column | the shifters of G1 and G8 (1.2 V to VDDA), and the latch outputs back to 1.2 V |
| bias | circuits/bias.spice | edge | filtered 1 uA references and one master a line (VBN, VBNL, VBNC, VBP, VBPC) for 960 columns |
| ctrl_driver | circuits/ctrl_driver.spice | edge | shifters and drivers of the CDS reset, comparator clock and injection lines for 960 columns |
| row_driver | circuits/row_driver.spice | array side | RST (boosted), TX and RS of a pixel row of 1920 pixels |
| seq | rtl/seq.sv | column | row timing, range decision, gain flip, exponent flag, tester mode |

A column owns its load, its core, the shifters of its own gain switches and its down-shifter, and the
mirror devices whose gates take the shared bias lines (the OTA's tail, sinks and cascodes, the load's
sink and cascode). What every column of a side shares sits at the array's edge, and reaches each
column through a line: the bias generator, the control drivers and the reference buffer (a bench
model here, section 7); the row driver serves a pixel row. docs/design-notes.md 2.19 gives each
line's driver, metal and edge time at the last column.

At gain 1 all of Cf = Cf1 + Cf7 is in feedback. Below the threshold G1 opens and G8 closes, which puts
the plates of Cf7 on VREF; the charge on the summing node is kept, so OUT - VREF becomes eight times its
gain-1 value. The pixel's transfer from the floating diffusion to the column is 0.826 V/V at tt (fd_gain
of the inl bench in the run of section 3).

### 1.2 Column ports

The column (circuits/column.spice) has the ports in the following table. G1N_L and G8_L are 0 / VDDD
lines from the sequencer's output cells, each through the column's own ls_up; the other controls arrive
as 0 / VDDA lines from the edge's drivers or the row driver.

| port | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | pixel, column load, core, shifters' high side |
| VDDD | supply | 1.08 to 1.32 V | shifters' low side, ls_down |
| VSS | supply | 0 V | ground |
| VBN, VBNL, VBNC, VBP, VBPC | input | bias lines | the edge's bias lines: OTA folding sinks, column load's sink, NMOS cascodes, OTA tail, PMOS cascodes |
| VREF | input | 1.2 V | amplifier reference and G8 plate level, 1.0 pF of decoupling inside the column; takes the flip charge of section 7 |
| VTH | input | VREF + 70 mV | range threshold at OUT, gain 1; through 10 kOhm into 1 pF at each column's VTH, as every bench feeds it (benches/lib/supplies.spice; section 1.4) |
| VINJ | input | 0 to 1 V | injection level in tester mode; the gain-ratio procedure takes levels of 0.03 to 0.15 V, those of benches/inject.sp, where gain 8 stays in its range (the inject_ratio row of section 3 is met at every corner with them; higher levels can clip gain 8, and a record that clips gives a wrong ratio or none) |
| RST | input | 0 / VDDA + 1.24 V at least | pixel reset gate from the row driver (the benches boost by 1.3 V) |
| TX, RS | input | 0 / VDDA | transfer and row select from the row driver (seq pix_tx, pix_sel) |
| RST_H, CLK_H | input | 0 / VDDA | CDS reset and comparator clock from the edge's drivers (seq cds_rst_n, comp_clk) |
| INJ_H, INJ_HB | input | 0 / VDDA | injection switch and its complement from the edge's drivers (seq inj) |
| G1N_L, G8_L | input | 0 / VDDD | G1 open, G8 closed (seq g1_n, g8) |
| OUT | output | VREF - 0.1 to VREF + 0.9 V | to the ADC's 1 pF sampling capacitor; this is the OUT range of every section |
| CMP | output | 0 / VDDD | range decision, 1 above the threshold (seq cmp) |
| PD | bench | | photodiode node on the transfer gate (a bench model) |
| COL, FD | probe | | column line (2 pF inside the column), floating diffusion |

### 1.3 Sequencer ports

The sequencer (rtl/seq.sv) runs at the row clock and has the ports in the following table. Every output
at 0 is the safe state: CDS reset and G1 closed, G8 open, comparator reset, injection off and the pixel
in reset. A logic reset gives that state, and so does the start of a transient bench.

| port | direction | function |
|---|---|---|
| clk | input | row clock, 10 MHz, 64 clocks a row |
| rst_n | input | asynchronous reset, active low |
| tm | input | tester mode; the other tester pins act only with tm = 1 |
| inj_en | input | injection in tester mode |
| force_g1, force_g8 | input | forced gain in tester mode; force_g1 wins |
| cmp | input | comparator decision from ls_down, 1 above the threshold |
| pix_rst_n | output | pixel reset, active low, to the row driver |
| pix_tx, pix_sel | output | transfer and row select |
| cds_rst_n | output | CDS reset, active low |
| g1_n, g8 | output | G1 open and G8 closed |
| comp_clk | output | comparator clock |
| inj | output | injection switch |
| sample | output | ADC strobe, one clock |
| exp_flag | output | exponent flag, 1 for gain 8, valid from clock 39 to the end of the row |

### 1.4 Operating conditions

The column is specified over the conditions in the following table. The corners are tt (3.3 V, 1.2 V,
27 C), ss_cold and ss_hot (3.0 V, 1.08 V, -40 and 125 C), sf_cold (3.6 V, 1.08 V, -40 C) and ff_hot
(3.6 V, 1.32 V, 125 C).

| quantity | value |
|---|---|
| VDDA | 3.0 to 3.6 V, 3.3 V typical |
| VDDD | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 125 C |
| VREF | 1.2 V from a buffer at the edge, one line for 960 columns (section 7) |
| VTH | VREF + 70 mV (1.27 V), through 10 kOhm into 1 pF at each column's VTH, as every bench feeds it |
| IREF | 1 uA into the edge's bias generator |
| row clock | 10 MHz, 6.4 us a row |
| column line | 2 pF |
| ADC load at OUT | 1 pF |
| pixel pitch | 6.0 x 6.0 um |

VTH needs its capacitance at each column because of the comparators' kickback. When the comparator's
clock rises, the drains of its input pair fall from VDDA and pull the VTH input down through the
gate-drain capacitance; in a flat image every column of a row does so at once. On a line shared
without the 1 pF, VTH sags and the threshold with it, so dark samples can take gain 1. No bench runs
VTH on a shared line without the 1 pF.

Note that the kit states a gate limit of 3.3 V for hv devices with L >= 0.6 um at 27 C, and the
column goes beyond it:
- VDDA at 3.6 V exceeds it, and the row select and transfer gates swing 0 to VDDA.
- The RST path (the pixel's reset gate, and the row driver's RST shifter and stage) works from VBOOST,
  the RST level of section 1.2: 4.3 V at VDDA 3.0 V and 4.9 V at VDDA 3.6 V with the benches' boost
  of 1.3 V, so the row driver's PMOS see more than 3.3 V across their gates at every VDDA.
- Every hv device in circuits/ but the shifters' pull-downs has L >= 0.6 um. The pull-downs (ls_up,
  L = 0.45 um, gates on VDDD) see VDDA from gate to drain, and VBOOST in RST's shifter.

The column is simulated up to VDDA 3.6 V with VBOOST 4.9 V, but the kit covers none of these stresses.

## 2 Row timing

A row is 64 clocks of 100 ns. The sequencer's lines over one row are shown below, in the automatic mode
with the comparator below the threshold (gain 8) and in tester mode with injection and forced gain 8
(rtl/seq.sv in Icarus with tb/seq_row.sv, `make datasheet`, 2026-12-23; logic simulation).

![Sequencer lines over one row](plots/row_timing.png)

The phases of a row are given in the following table; a line set at clock n changes at the rising edge
that starts clock n.

| clock | phase |
|---|---|
| 0 to 7 | pixel reset (pix_rst_n low, RST boosted by the row driver); CDS reset closed from 0 to 15 |
| 16 | reset sample: the CDS reset opens |
| 17 to 21 | transfer (pix_tx) |
| 22 to 35 | gain-1 settling |
| 36, 37 | comparator clock; the decision is latched at the clock-38 edge |
| 39 | G1 opens and exp_flag rises, gain 8 only |
| 40 | G8 closes, gain 8 only |
| 40 to 59 | amplify phase, 2 us |
| 60 | ADC strobe (sample); nothing else changes at 60 |
| 62 | row select off, G8 opens |
| 63 | G1 closes |

One row of the whole column is shown below: COL, OUT and the exponent flag over the column bench's
30 mV row, which chooses gain 8 (column bench at tt, whole column with the extracted core, in the run
that section 3 names; `make datasheet`).

![One row of the column at gain 8](plots/column_row.png)

In tester mode (tm = 1), force_g1 or force_g8 sets the gain of every row regardless of the comparator,
and inj_en raises inj from clock 4 to clock 16. When inj falls, as the transfer starts at clock 17, the
injection capacitor's bottom plate falls from VINJ to VSS and moves the floating diffusion by
-Cinj VINJ / C(FD). With tm = 0 the tester pins are ignored.

## 3 Rows of the specification

The specification's rows with their worst figures over the corners are given in the following table,
copied from signoff's spec/table.md of the run that it names (melcor/results_table.py, `make datasheet`).

<!-- results: written by python3 -m melcor.results_table; do not edit by hand -->

Figures of clean-clone CI run of ddc3ed3, 2026-12-25.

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

The column benches simulate the extracted core (devices as drawn and wiring capacitance, no wire
resistance) with the other blocks' schematics; signoff labels their figures 'schematic' because the
pixel, bias, load, injection and shifters have no layout. The core alone settles to 0.0017 % at 2 us
(core_settling_hg, ff_hot, signoff/core.toml in the same run), with zero DRC errors and an LVS match.

## 4 Curves

### 4.1 Transfer

OUT - VREF at the strobe against the pixel level (the column step less the dark row's step of the same
gain) is shown below at tt. Gain 1 comes from the inl bench's forced-gain-1 rows and gain 8 from the
ramp bench's forced-gain-8 rows; the crosses are the ramp's automatic rows, each at the gain that it
chose. The ratio bench (the core with the column's lines, COL through the pixel's 40 kOhm) reads
slopes of 1.00073 and 7.9870 from COL to OUT at tt, a ratio of 7.9812.

![Transfer at both gains](plots/transfer.png)

Whole column with the extracted core, inl, ramp and ratio benches at tt, clean-clone CI run of ddc3ed3, 2026-12-25
(`make datasheet`).

### 4.2 Low-gain nonlinearity

The residual of the endpoint fit from the floating diffusion to OUT at gain 1, over 0 to 0.8 V of
column step, is shown below at the five corners.

![Low-gain INL](plots/inl.png)

Whole column with the extracted core, inl bench at every corner, clean-clone CI run of ddc3ed3, 2026-12-25 (`make datasheet`).

### 4.3 Noise by block

The weighted noise density of each block, referred to the pixel output, and its integral from the
frame rate (30 Hz) are shown below at tt. The density carries the CDS weights of section 8, whose
cosine ripples with a period of 1/T = 227 kHz; each integral ends at that block's part of the estimate.

![Noise density and integral by block](plots/noise.png)

An estimate from .noise per phase, whole column with the extracted core, noise bench at tt, clean-clone CI run of ddc3ed3, 2026-12-25
(`make datasheet`).

### 4.4 High-gain settling

OUT after G8 closes, at forced gain 8 near the top of its range, its error against the settled value
and VREF over the flip are shown below. The error takes out eight times the column line's own drift,
as the settle bench does. The bench's own measure reads 0.00014 % at tt and 0.0022 % at ss_hot, the
worst corner, far below the 0.1 % limit.

![High-gain settling](plots/settling.png)

Extracted core in the whole column, the settle deck at tt of the clean-clone CI run of ddc3ed3, 2026-12-25, rerun with ngspice with OUT,
COL, VREF and the reference current written (`make datasheet`, 2026-12-25).

### 4.5 Core layout

The drawn core (OTA, capacitor array and comparator) measures 196.1 x 201.8 um (39,577 um2), drawn by
layout/core.py at the commit of the run that section 3 names (`make datasheet`, or `make layout-plot`).

![Core layout](plots/core_layout.png)

## 5 Range step

OUT at the strobe less VREF, referred to the pixel, differs between the two gains by a constant of
each column, the range step. The ratio bench prints it from the intercepts of its gain-1 line (OUT just
before G1 opens) and its gain-8 line (OUT at the strobe) on the same rows. With the edge's shared
lines that figure reads 3.12 to 3.84 mV over the corners and the 30 mismatch samples of each (clean-clone
CI run of ddc3ed3, 2026-12-25), because the comparator's clock moves VREF by about 3 mV just before the
flip (section 7), so the gain-1 sample no longer stands for a gain-1 strobe; it is no longer a measure of
the range step.

The column bench measures the range step from its two dark rows' strobe samples alone: -0.83 to
+0.10 mV over the corners and both VDDA extremes in the same run (+0.10 mV at tt). Its two dark rows do
not see quite the same input: while TX is high, the bench pixel's transfer transistor emits a little of
its own source-side charge in each dark row after the warm-up row, more in the first (at tt the gain-1
dark row's column step is 1.18 mV and the gain-8 dark row's 1.30 mV; docs/design-notes.md 2.16).

The ADC removes the range step together with each gain's offset. It reads one dark row in each forced
gain (tm = 1 with force_g1, then with force_g8) and subtracts each from the samples of that gain, which
the exponent flag identifies. Read this way, the column bench's four automatic rows (0, 30, 400 and
820 mV) lie within 0.022 % FS of the column step at tt and within 0.056 % FS at every corner and both
VDDA extremes (rows column_tt and column).

## 6 Power

One column draws 149.48 uW from VDDA and VDDD at tt, the mean over the 30 mV row at gain 8 of the
column bench (the power row): 132.39 uW in the column's own transistors and 17.09 uW, its share of the
edge's bias generator (4.85 mA for 960 columns, one master a line) and of the control and row
drivers. The same bench reads 134.5 to 135.7 uW at VDDA 3.0 V and 163.6 to 164.9 uW at VDDA 3.6 V
over the corners (clean-clone CI run of ddc3ed3, 2026-12-25). The sequencer's standard cells add
14.99 uW at the typical library (1.2 V, 25 C), from the flow's power report with the switching of the
sequencer bench on the routed netlist, so one column takes 164.47 uW at tt. The reference buffer is
a bench model and its power is not counted.

The sequencer is 94 cells of sg13g2_stdcell with 1542.2 um2 of cell area, placed in a 100 um core. The
kit's stock OpenROAD flow routes it with no violation; its worst setup slack is 78.98 ns (slow library,
1.08 V, 125 C) and its worst hold slack 0.168 ns (fast library, 1.32 V, -40 C), both with a 5 % derate
at the 10 MHz row clock (flow bench, clean-clone CI run of ddc3ed3, 2026-12-25).
Both corners share one extraction of the wiring, so they differ in the cells' timing alone.

![Routed sequencer](plots/seq_layout.png)

The flow's own picture of the routed sequencer, from the flow bench of the run that section 3 names
(`make datasheet`).

## 7 Reference per gain flip

At the flip the plates of Cf7 move from OUT to VREF, and the column returns charge to the reference.
VREF comes from a buffer at the array's edge on a line for the 960 columns of a side (TopMetal2 20 um
wide, 8.35 ohm), with 1.0 pF of decoupling in every column (0.3 pF of cap_cmim over 0.7 pF of MOS
gate in 11 x 20 um). The benches model the buffer as a load-compensated transconductor, 83 ohm to its
second pole at 50 MHz, with 5 nV/rtHz of white noise; on the whole line (0.98 nF) its bandwidth is
2.0 MHz. Each column sees its share: the buffer scaled by 960 and the line's resistance times 960
(87.7 kOhm) into its own decoupling. In a flat image every column of a row flips at once, so one
column's share stands for all of them. The settle bench's figures at the top of the gain-8 range (its
row at forced gain 8) are given in the following table: the charge into the reference from G1 opening
to 300 ns after G8 closes, VREF's largest move in that window, and VREF at the strobe less VREF just
before the flip.

| corner | charge a column | 960 columns | VREF's largest move | VREF at the strobe less before the flip |
|---|---|---|---|---|
| tt | 99.0 fC | 95 pC | 46.2 mV | 2.90 mV |
| ss_cold | 97.9 fC | 94 pC | 45.0 mV | 2.61 mV |
| ss_hot | 92.9 fC | 89 pC | 40.1 mV | 2.56 mV |
| sf_cold | 103.1 fC | 99 pC | 50.1 mV | 3.16 mV |
| ff_hot | 102.3 fC | 98 pC | 48.0 mV | 3.20 mV |

Settle bench, clean-clone CI run of ddc3ed3, 2026-12-25. The last column is not a residue of the flip:
the comparator's clock (clocks 36 to 38) moves VREF by about 3 mV through the OTA's input pair just
before the flip, and VREF recovers by clock 45 with the line's 85 ns (docs/design-notes.md 2.19), so the
reference point, not the strobe, is displaced. The reference must take the flip charge and recover
within the 2 us amplify phase; the settling of section 4.4 includes the line's recovery.

## 8 Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the high-gain noise
is an estimate from two .noise runs of the whole column (benches/noise.sp). The reset configuration
gives each source's part of the charge frozen on the summing node when the CDS reset opens, over Cin
(b, with the parasitic Cp/Cin measured at each corner); the gain-8 configuration gives its part of OUT
at the strobe, over the measured high gain (a). The two samples lie T = 4.4 us apart, so a source adds

    integral from 30 Hz of  a^2 + b^2 - 2 a b cos(2 pi f T)  df

which is 4 sin^2(pi f T) for a source that both samples see alike (pixel, column load) and
|2.2 - 1.2 exp(-j 2 pi f T)|^2 for the amplifier's own sources, whose offset and 1/f the CDS does not
cancel at gain 8. Above 10/T the cosine is dropped. The ADC's sampled kT/C on 1 pF, over the high
gain, is added (melcor/noise.py). The parts by block at each corner, in uV rms at the pixel output, are
given in the following table. The random part is the column's own devices and the ADC's kT/C; the row
part is what every column of a row shares, each shared element's noise taken on its whole line (960
columns' or 1920 pixels' load) and entering through the column's transfer: the edge's bias generator
and line masters, the reference buffer (5 nV/rtHz), IREF's shot noise (0.566 pA/rtHz), VDDA and VDDD
(50 nV/rtHz each, white) and the row and control drivers.

| part | tt | ss_cold | ss_hot | sf_cold | ff_hot |
|---|---|---|---|---|---|
| pixel | 106.97 | 93.68 | 129.23 | 97.38 | 138.84 |
| core (OTA, capacitor array, comparator) | 97.53 | 80.03 | 104.28 | 87.10 | 121.53 |
| column load | 53.33 | 41.28 | 60.26 | 44.32 | 68.64 |
| ADC kT/C | 8.06 | 7.10 | 9.28 | 7.10 | 9.29 |
| injection | 6.51 | 5.72 | 7.82 | 5.66 | 7.48 |
| bench sources | 0.15 | 0.12 | 0.15 | 0.14 | 0.20 |
| random part | 154.62 | 130.26 | 177.07 | 138.27 | 197.23 |
| row: supplies | 77.72 | 69.10 | 67.05 | 80.92 | 88.91 |
| row: reference buffer | 9.55 | 9.61 | 8.62 | 9.99 | 9.42 |
| row: bias generator and lines | 6.69 | 5.29 | 7.63 | 5.57 | 8.36 |
| row: row driver | 0.74 | 0.64 | 0.73 | 0.68 | 0.85 |
| row: IREF | 0.45 | 0.30 | 0.53 | 0.34 | 0.69 |
| row: control drivers | 0.02 | 0.02 | 0.03 | 0.02 | 0.03 |
| row part | 78.59 | 69.96 | 68.04 | 81.73 | 89.80 |
| total | 173.45 | 147.86 | 189.69 | 160.61 | 216.71 |

An estimate, whole column with the extracted core, noise bench at every corner, clean-clone CI run of
ddc3ed3, 2026-12-25. The 300 uV row is met with 83 uV of margin at ff_hot; the 200 uV stretch row is
missed at ff_hot alone. The row part misses the project's own 20 uV (row_noise, signoff/pending): the
supplies' white 50 nV/rtHz sets it, most of it in the reset sample above the amplifier's bandwidth,
where the estimate's probe is conservative, and 6.3 uV below 1 MHz through the pixel's own coupling to
VDDA (docs/design-notes.md 2.19). The edge's own elements come to 11.0 to 12.6 uV together. The
random part is the column's own and differs from column to column; the row part moves a whole row.

## 9 Model

A real-number SystemVerilog model of one column (model/melcor_column.sv) reads like its equations:
COL follows FD through the follower's table, the CDS takes COL at the reset sample, and OUT is
VREF + offset + gain d + square d^2 for the column step d at each gain, clipped to the OTA's output
range; the comparator decides OUT against the trip point at its clock; noise, when switched on with a
fixed seed, is the high-gain estimate added to each sample at the pixel. The model bench makes its own
block runs at each corner (the follower's DC curve, the extracted core's closed loop, clip levels and
trip, two dark rows of the column for the offsets, the noise estimate) and writes the parameters into
its run folder. The parameters and figures of the clean-clone CI run of ddc3ed3, 2026-12-25, are given
in the following table; the offsets are at OUT and the trip point is pixel-referred.

| corner | follower slope | gain 1 | gain 8 | offset 1 (mV) | offset 8 (mV) | clip levels (V) | trip (mV) | noise estimate (uV) | model's noise (uV) | DR (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8191 | 1.00018 | 7.9893 | 3.27 | 26.08 | 0.174 to 3.117 | 60.98 | 173.4 | 177.2 | 73.09 |
| ss_cold | 0.8145 | 1.00016 | 7.9892 | 2.41 | 19.27 | 0.155 to 2.923 | 61.35 | 147.9 | 151.1 | 74.48 |
| ss_hot | 0.7950 | 1.00016 | 7.9920 | 4.19 | 33.62 | 0.210 to 2.868 | 60.49 | 189.7 | 193.8 | 72.31 |
| sf_cold | 0.8279 | 1.00019 | 7.9882 | 3.14 | 25.10 | 0.155 to 3.219 | 60.32 | 160.6 | 164.1 | 73.76 |
| ff_hot | 0.8210 | 1.00020 | 7.9902 | 4.59 | 36.68 | 0.208 to 3.212 | 59.24 | 216.7 | 221.4 | 71.16 |

The dynamic range is the full scale (0.8 V at every corner: the model clips no ramp level up to it)
over the high-gain noise that the model shows with its noise on, 1000 rows at gain 8 (about 2 % above
the estimate, the sampling error of 1000 rows). At tt the whole column runs the input ramp as
transistors, and each row's FD levels drive the model with its noise off; the model decides outside
+-25 mV of the threshold and takes the transistors' gain inside it. Over the 19 rows, 4 of them in the
band, OUT at the strobe agrees within 0.126 mV (row 5), and no exponent flag differs
outside the band. The model has no settling: COL and OUT follow their inputs at once.

The agreement covers the column from the floating diffusion to OUT: the transistors' FD levels drive the
model, so the pixel's charge-to-voltage step (the bench photodiode, the transfer and the conversion
gain at FD) is outside the comparison. The clip levels are where the model's amplifier saturates (the
OTA's rails in the core runs), not an operating range: the column uses OUT from VREF - 0.1 V to
VREF + 0.9 V (section 1.2), where the 0.8 V full scale at gain 1 and the gain-8 ceiling both lie.

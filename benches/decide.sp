* ==================================================================
* decide.sp  trip point of the range decision on the core, by bisection
* ==================================================================
* Figures come from the extracted core. The core with the column's lines
* (benches/lib/core_lines.spice: supplies, the edge's bias, reference and controls with this column's
* shares, the sequencer in d_cosim through its output cells, the column's own ls_up and VREF
* decoupling), its ls_down back to the sequencer, the ADC's 1 pF and 40 fF of wire on OUT, and COL
* from the pixel follower's stand-in (benches/lib/follower.spice: 40 kOhm onto the 2 pF line), so
* COL's step is the pixel-referred level.
* One run of nbisect automatic rows (five unless set) whose level a bench bisection sets, from the
* first row on: the operating point is the sequencer's reset word, the state every row starts from (no
* warm-up row, docs/design-notes.md 2.18). After each row's decision the level moves up (the
* sequencer's exponent flag says gain 8: the level lies below the trip) or down by 17.5, 8.75 ... mV
* from 70 mV, so the final level lies within 17.5 mV / 2^(nbisect - 1) of the trip (1.09 mV for five
* rows, 0.14 mV for eight); the reach is 70 +- 33.9 mV or more. The trip is the final level times the
* COL step per volt of level read on the bisection rows at the comparator clock (col_per_level, 1 once
* COL has settled), less the 70 mV threshold. The whole column's deck of this figure is
* benches/decide_column.sp (make decide-column). It reads its trip less the pixel's own dark step (2.5
* mV at tt, 4.1 mV at ff_hot), which this bench has not: its figure lies lower by that step, and the
* two agree within 0.11 mV once it is added (make equivalence, docs/design-notes.md 2.18). Solver
* tolerances come from the configuration; tmax is the transient's largest step, at most half the clock
* (ratio.sp). The run ends after the last row's update: nothing later is read.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} nbisect=5 tmax=50n
.include circuits/core.spice
.include circuits/bias.spice
.include circuits/ctrl_driver.spice
.include circuits/ls_up.spice
.include circuits/ls_down.spice
.include benches/lib/drivers.spice
.include benches/lib/core_lines.spice
.include benches/lib/follower.spice

VTM     TM    0 0
VFG1    FG1   0 0
VFG8    FG8   0 0
VINJEN  INJEN 0 0

* ---- bench bisection of the level (held on CLEVEL) ----
* 10 ns update windows at clock 62 of rows 0..7, while the exponent flag still holds the decision;
* the run ends after row nbisect - 1's
VWIN    WIN   0 pwl(0 0  {0*trow+6.2u} 0  {0*trow+6.201u} 1  {0*trow+6.21u} 1  {0*trow+6.211u} 0
+   {1*trow+6.2u} 0  {1*trow+6.201u} 1  {1*trow+6.21u} 1  {1*trow+6.211u} 0
+   {2*trow+6.2u} 0  {2*trow+6.201u} 1  {2*trow+6.21u} 1  {2*trow+6.211u} 0
+   {3*trow+6.2u} 0  {3*trow+6.201u} 1  {3*trow+6.21u} 1  {3*trow+6.211u} 0
+   {4*trow+6.2u} 0  {4*trow+6.201u} 1  {4*trow+6.21u} 1  {4*trow+6.211u} 0
+   {5*trow+6.2u} 0  {5*trow+6.201u} 1  {5*trow+6.21u} 1  {5*trow+6.211u} 0
+   {6*trow+6.2u} 0  {6*trow+6.201u} 1  {6*trow+6.21u} 1  {6*trow+6.211u} 0
+   {7*trow+6.2u} 0  {7*trow+6.201u} 1  {7*trow+6.21u} 1  {7*trow+6.211u} 0)
VSTEP   STEP  0 pwl(0 0.0175  {0*trow+6.5u} 0.0175  {0*trow+6.6u} 0.00875
+   {1*trow+6.5u} 0.00875  {1*trow+6.6u} 0.004375
+   {2*trow+6.5u} 0.004375  {2*trow+6.6u} 0.0021875
+   {3*trow+6.5u} 0.0021875  {3*trow+6.6u} 0.00109375
+   {4*trow+6.5u} 0.00109375  {4*trow+6.6u} 0.000546875
+   {5*trow+6.5u} 0.000546875  {5*trow+6.6u} 0.0002734375
+   {6*trow+6.5u} 0.0002734375  {6*trow+6.6u} 0.00013671875)
VSTART  START 0 0.070
RSTART  START LEVEL 1e15
CLEVEL  LEVEL 0 1p
BLEVEL  0 LEVEL i = 1p * v(STEP) / 10n * v(WIN) * tanh((v(EXP) - {vddd} / 2) / 0.05)
BQSET   QSET  0 v = v(LEVEL)

* ---- the core, its down-shifter and loads ----
XCORE   COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN VBN VBNC VBP VBPC VDDA 0 core
XLSDOWN CMPP CMPN CMP VDDD 0 ls_down
XWOUT   OUT 0 cparasitic c=40f
XCADC   OUT 0 cap_cmim w=25.75u l=25.75u

.option method=gear
.csparam nbisect={nbisect}
.csparam tmax={tmax}
.csparam tend={(nbisect - 1) * trow + 6.3u}
.control
set num_threads=1
if nbisect < 1 or nbisect > 8
  echo "decide: nbisect must lie in 1..8"
  quit 1
end
save v(col) v(exp) v(qset)
tran 10n $&tend 0 $&tmax

let trow = 6.4u
let row = 0
let scale = 0
while row < nbisect
  let tcr = row * trow + 1.59u
  let tcs = row * trow + 3.59u
  meas tran col_reset find v(col) at=$&tcr
  meas tran col_signal find v(col) at=$&tcs
  meas tran level find v(qset) at=$&tcs
  let scale = scale + (col_reset - col_signal) / level
  let row = row + 1
end
let tfinal = tend - 50e-9
meas tran final find v(qset) at=$&tfinal
let col_per_level = scale / nbisect
let trip_mv = col_per_level * final * 1000
let trip_err = trip_mv - 70
echo "col_per_level = $&col_per_level"
echo "trip_mV = $&trip_mv"
echo "trip_err_mV = $&trip_err"
.endc
.end

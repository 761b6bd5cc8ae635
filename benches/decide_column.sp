* ==================================================================
* decide_column.sp  trip point of the range decision on the whole column
* ==================================================================
* Figures come from the column with the extracted core. One run: the warm-up row and an automatic row,
* both dark (a lit warm-up row stands the light in the operating point and fills the bench photodiode
* past full well, docs/design-notes.md 2.9), then nbisect automatic rows (five unless set) whose pixel
* level is set by a bench bisection. After each of those rows' decision the level moves up (the row
* chose gain 8: the level lies below the trip) or down by 17.5, 8.75 ... mV from 70 mV, so the final
* level lies within 17.5 mV / 2^(nbisect - 1) of the trip (1.09 mV for five rows, 0.14 mV for eight).
* The column steps are read less the dark row's step, as the ADC reads a signal; the final level,
* scaled by that step per volt of level, less the 70 mV threshold, is the trip error referred to the
* pixel output. qgain 5.8 fF, as in the lit benches, gives 0.95 (ss_hot) to 1.12 (ff_hot) V of column
* step a volt of level (`make decide-corners`, 2026-12-23), so the bisection's reach of 70 +- 33.9 mV
* of level spans at least 70 +- 28 mV at the pixel at every corner: a trip beyond it reads as the
* reach, outside the +-25 mV limit. (With 3.8 fF and a 13 mV first step, 0.62 to 0.73 V a volt, the
* trip lay beyond the top of the reach at ss_cold and ss_hot and read as the reach, inside the limit.)
* CI's figure comes from the core's short bench, benches/decide.sp, which has no pixel and so no dark
* step; this deck runs outside CI (make decide-column, column/melcor_column.toml). Solver tolerances
* come from the configuration; tmax is the transient's largest step. The run ends after the last row's
* update: nothing later is read.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=5.8f nbisect=5 tmax=20n
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VTM     TM    0 0
VFG1    FG1   0 0
VFG8    FG8   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

* ---- bench bisection of the level (held on CLEVEL), dark in row 1 ----
* 10 ns update windows at clock 62 of rows 2..9, while the exponent flag still holds the decision;
* the run ends after row nbisect + 1's
VWIN    WIN   0 pwl(0 0  {2*trow+6.2u} 0  {2*trow+6.201u} 1  {2*trow+6.21u} 1  {2*trow+6.211u} 0
+   {3*trow+6.2u} 0  {3*trow+6.201u} 1  {3*trow+6.21u} 1  {3*trow+6.211u} 0
+   {4*trow+6.2u} 0  {4*trow+6.201u} 1  {4*trow+6.21u} 1  {4*trow+6.211u} 0
+   {5*trow+6.2u} 0  {5*trow+6.201u} 1  {5*trow+6.21u} 1  {5*trow+6.211u} 0
+   {6*trow+6.2u} 0  {6*trow+6.201u} 1  {6*trow+6.21u} 1  {6*trow+6.211u} 0
+   {7*trow+6.2u} 0  {7*trow+6.201u} 1  {7*trow+6.21u} 1  {7*trow+6.211u} 0
+   {8*trow+6.2u} 0  {8*trow+6.201u} 1  {8*trow+6.21u} 1  {8*trow+6.211u} 0
+   {9*trow+6.2u} 0  {9*trow+6.201u} 1  {9*trow+6.21u} 1  {9*trow+6.211u} 0)
VSTEP   STEP  0 pwl(0 0.0175  {2*trow+6.5u} 0.0175  {2*trow+6.6u} 0.00875
+   {3*trow+6.5u} 0.00875  {3*trow+6.6u} 0.004375
+   {4*trow+6.5u} 0.004375  {4*trow+6.6u} 0.0021875
+   {5*trow+6.5u} 0.0021875  {5*trow+6.6u} 0.00109375
+   {6*trow+6.5u} 0.00109375  {6*trow+6.6u} 0.000546875
+   {7*trow+6.5u} 0.000546875  {7*trow+6.6u} 0.0002734375
+   {8*trow+6.5u} 0.0002734375  {8*trow+6.6u} 0.00013671875)
VSTART  START 0 0.070
RSTART  START LEVEL 1e15
CLEVEL  LEVEL 0 1p
BLEVEL  0 LEVEL i = 1p * v(STEP) / 10n * v(WIN) * tanh((v(EXP) - {vddd} / 2) / 0.05)
VLIT    LIT   0 pwl(0 0  {2*trow} 0  {2*trow+10n} 1)
BQSET   QSET  0 v = v(LEVEL) * v(LIT)

* reltol 1e-3 (the configuration's): the stops with "timestep too small" at the first decision of a
* row came from the down-shifter's bare latch nodes, now loaded by their wiring
* (circuits/ls_down.spice); inl and ramp at tt read the same at reltol 1e-4 with chgtol 1e-16
* (docs/design-notes.md, 3.3)
.option method=gear
.csparam nbisect={nbisect}
.csparam tmax={tmax}
.csparam tend={(nbisect + 1) * trow + 6.3u}
.control
set num_threads=1
if nbisect < 1 or nbisect > 8
  echo "decide_column: nbisect must lie in 1..8"
  quit 1
end
save v(col) v(exp) v(qset)
tran 10n $&tend 0 $&tmax

let trow = 6.4u
meas tran dark_reset find v(col) at=7.99u
meas tran dark_signal find v(col) at=9.99u
let dark = dark_reset - dark_signal
let row = 2
let scale = 0
while row < nbisect + 2
  let tcr = row * trow + 1.59u
  let tcs = row * trow + 3.59u
  meas tran col_reset find v(col) at=$&tcr
  meas tran col_signal find v(col) at=$&tcs
  meas tran level find v(qset) at=$&tcs
  let scale = scale + (col_reset - col_signal - dark) / level
  let row = row + 1
end
let tfinal = tend - 50e-9
meas tran final find v(qset) at=$&tfinal
let dark_mv = dark * 1000
let trip_mv = scale / nbisect * final * 1000
let trip_err = trip_mv - 70
echo "dark_mV = $&dark_mv"
echo "trip_mV = $&trip_mv"
echo "trip_err_mV = $&trip_err"
.endc
.end

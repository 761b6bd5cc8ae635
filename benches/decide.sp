* ==================================================================
* decide.sp  trip point of the range decision by bisection
* ==================================================================
* Figures come from the schematic. One run: the warm-up row, then six automatic rows whose pixel
* level is set by a bench bisection. After each row's strobe the level moves up (the row chose gain 8:
* the level lies below the trip) or down by 17.5, 8.75 ... 0.55 mV from 70 mV, so the bracket starts
* at 35..105 mV and ends 1.1 mV wide. The final level, scaled by the column step measured per volt of
* level, less the 70 mV threshold, is the trip error referred to the pixel output. A trip outside the
* first bracket reads as its nearer end, which lies beyond the +-25 mV limit.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=3.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VTM     TM    0 0
VFG1    FG1   0 0
VFG8    FG8   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

* ---- bench bisection of the level (held on CLEVEL) ----
* 10 ns update windows at clock 62 of rows 1..6, while the exponent flag still holds the decision
VWIN    WIN   0 pwl(0 0  {trow+6.2u} 0  {trow+6.201u} 1  {trow+6.21u} 1  {trow+6.211u} 0
+   {2*trow+6.2u} 0  {2*trow+6.201u} 1  {2*trow+6.21u} 1  {2*trow+6.211u} 0
+   {3*trow+6.2u} 0  {3*trow+6.201u} 1  {3*trow+6.21u} 1  {3*trow+6.211u} 0
+   {4*trow+6.2u} 0  {4*trow+6.201u} 1  {4*trow+6.21u} 1  {4*trow+6.211u} 0
+   {5*trow+6.2u} 0  {5*trow+6.201u} 1  {5*trow+6.21u} 1  {5*trow+6.211u} 0
+   {6*trow+6.2u} 0  {6*trow+6.201u} 1  {6*trow+6.21u} 1  {6*trow+6.211u} 0)
VSTEP   STEP  0 pwl(0 0.0175  {trow+6.5u} 0.0175  {trow+6.6u} 0.00875  {2*trow+6.5u} 0.00875
+   {2*trow+6.6u} 0.004375  {3*trow+6.5u} 0.004375  {3*trow+6.6u} 0.0021875  {4*trow+6.5u} 0.0021875
+   {4*trow+6.6u} 0.00109375  {5*trow+6.5u} 0.00109375  {5*trow+6.6u} 0.000546875)
VSTART  START 0 0.070
RSTART  START QSET 1e15
CLEVEL  QSET  0 1p
BLEVEL  0 QSET i = 1p * v(STEP) / 10n * v(WIN) * tanh((v(EXP) - {vddd} / 2) / 0.05)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(col) v(exp) v(qset)
tran 2n 44.8u 0 5n

let trow = 6.4u
let row = 1
let scale = 0
while row < 7
  let tcr = row * trow + 1.59u
  let tcs = row * trow + 3.59u
  let tlv = row * trow + 3.59u
  meas tran col_reset find v(col) at=$&tcr
  meas tran col_signal find v(col) at=$&tcs
  meas tran level find v(qset) at=$&tlv
  let scale = scale + (col_reset - col_signal) / level
  let row = row + 1
end
meas tran final find v(qset) at=44.7u
let trip_mv = scale / 6 * final * 1000
let trip_err = trip_mv - 70
echo "trip_mV = $&trip_mv"
echo "trip_err_mV = $&trip_err"
.endc
.end

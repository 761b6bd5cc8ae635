* ==================================================================
* decide.sp  trip point of the range decision by bisection
* ==================================================================
* Figures come from the schematic. Each step runs the warm-up row and one automatic row at pixel level
* qtrip, reads the exponent flag at the strobe, and halves the bracket (35..105 mV) on the side that
* holds the trip. Six steps leave a 1.1 mV bracket; its middle, scaled by the measured column step
* per volt of level, less the 70 mV threshold, is the trip error referred to the pixel output. A trip
* outside the first bracket reads as its nearer end, which lies beyond the +-25 mV limit.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=3.8f
.param qtrip=0.07
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {trow} 0  {trow+10n} {qtrip})
VTM     TM    0 0
VFG1    FG1   0 0
VFG8    FG8   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

.option method=gear reltol=1e-4
.csparam vddd_v={vddd}
.control
set num_threads=1
save v(col) v(exp)
let low = 0.035
let high = 0.105
let scale = 0
let steps = 0
while steps < 6
  let level = (low + high) / 2
  alterparam qtrip = $&level
  reset
  tran 2n 12.8u 0 5n
  meas tran col_reset find v(col) at=7.99u
  meas tran col_signal find v(col) at=9.99u
  meas tran flag find v(exp) at=12.4u
  let scale = scale + (col_reset - col_signal) / level
  if flag > vddd_v / 2
    let low = level
  else
    let high = level
  end
  let steps = steps + 1
end
let trip = scale / steps * (low + high) / 2
let trip_err = (trip - 0.070) * 1000
let trip_mv = trip * 1000
echo "trip_mV = $&trip_mv"
echo "trip_err_mV = $&trip_err"
.endc
.end

* ==================================================================
* column.sp  whole column: reconstructed steps and power
* ==================================================================
* Figures come from the extracted core and the other blocks' schematics; melcor.rows reads the rows.
* Rows: 0 warm-up, 1 dark at forced gain 1, 2 dark at forced gain 8, 3..6 automatic at levels of 0,
* 30, 400 and 820 mV (qgain gives about 1 V of column step a volt of level at ss_hot, up to 1.16 at
* ff_hot, so the last row reaches the 0.8 V full scale at every corner and VDDA). Each automatic row
* is read as the ADC reads it: the clock-60 sample less the dark row of its own gain, over that gain;
* swing_V is the largest step less the dark step.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=5.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

* ---- row levels and tester pins ----
VQSET   QSET  0 pwl(0 0  {4*trow} 0  {4*trow+10n} 0.030  {5*trow} 0.030  {5*trow+10n} 0.400
+                   {6*trow} 0.400  {6*trow+10n} 0.820)
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {3*trow} {vddd}  {3*trow+10n} 0)
VFG1    FG1   0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {2*trow} {vddd}  {2*trow+10n} 0)
VFG8    FG8   0 pwl(0 0  {2*trow} 0  {2*trow+10n} {vddd}  {3*trow} {vddd}  {3*trow+10n} 0)
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

* reltol 1e-3: the stops with "timestep too small" at the first decision of a row came from the
* down-shifter's bare latch nodes, now loaded by their wiring (circuits/ls_down.spice); inl and ramp
* at tt read the same at reltol 1e-4 with chgtol 1e-16 (docs/design-notes.md, 3.3)
.option method=gear reltol=1e-3
.csparam vdda_v={vdd}
.csparam vddd_v={vddd}
.csparam vboost_v={vboost}
.csparam edge_columns_v={edge_columns}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen) i(vvdda) i(vvddd) i(vvddae)
save i(vvddde) i(vvboost)
* the run ends 10 ns after the strobe (clock 60) of its last row, row 6
tran 10n 44.41u 0 20n
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)

* ---- power over the 30 mV row (gain 8): the column's own and its share of the edge ----
* The edge's blocks (almost all of it the bias generator's static current) serve 960 columns; its
* drivers charge only this column's share of their lines here, whose whole lines would add about
* 0.1 uW a column (CLK_H's 51.6 pF once a row).
meas tran ia avg i(vvdda) from=25.6u to=32.0u
meas tran id avg i(vvddd) from=25.6u to=32.0u
meas tran iae avg i(vvddae) from=25.6u to=32.0u
meas tran ide avg i(vvddde) from=25.6u to=32.0u
meas tran ib avg i(vvboost) from=25.6u to=32.0u
let power_column = (-ia * vdda_v - id * vddd_v) * 1e6
let power_edge = (-iae * vdda_v - ide * vddd_v - ib * vboost_v) * 1e6 / edge_columns_v
let power = power_column + power_edge
echo "power_column_uW = $&power_column"
echo "power_edge_uW = $&power_edge"
echo "power_uW = $&power"
.endc
.end

* ==================================================================
* inl.sp  low-gain nonlinearity, floating diffusion to output
* ==================================================================
* Figures come from the column with the extracted core; melcor.rows reads the rows. Rows 1..17 run at forced gain 1: a
* dark row, then 15 pixel levels of 58 mV steps to 0.87 V, past the 0.8 V full scale of column step
* at every corner (qgain gives about 1 V of step a volt of level at ss_hot, up to 1.16 at ff_hot).
* The strobe samples against the FD steps get an endpoint fit over exactly 0..0.8 V of column step
* (its upper end interpolated between the rows around it); the worst deviation is given in % of the
* 0.8 V full scale, with swing_V, the largest step reached. Row 17 is dark again: its step less row
* 1's is the lag the top row leaves in the photodiode (lag_mV).

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=5.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {2*trow} 0  {2*trow+10n} 0.058  {3*trow} 0.058  {3*trow+10n} 0.116
+   {4*trow} 0.116  {4*trow+10n} 0.174  {5*trow} 0.174  {5*trow+10n} 0.232
+   {6*trow} 0.232  {6*trow+10n} 0.29  {7*trow} 0.29  {7*trow+10n} 0.348
+   {8*trow} 0.348  {8*trow+10n} 0.406  {9*trow} 0.406  {9*trow+10n} 0.464
+   {10*trow} 0.464  {10*trow+10n} 0.522  {11*trow} 0.522  {11*trow+10n} 0.58
+   {12*trow} 0.58  {12*trow+10n} 0.638  {13*trow} 0.638  {13*trow+10n} 0.696
+   {14*trow} 0.696  {14*trow+10n} 0.754  {15*trow} 0.754  {15*trow+10n} 0.812
+   {16*trow} 0.812  {16*trow+10n} 0.87  {17*trow} 0.87  {17*trow+10n} 0)
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG1    FG1   0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG8    FG8   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

* reltol 1e-3: the stops with "timestep too small" at the first decision of a row came from the
* down-shifter's bare latch nodes, now loaded by their wiring (circuits/ls_down.spice); inl and ramp
* at tt read the same at reltol 1e-4 with chgtol 1e-16 (docs/design-notes.md, 3.3)
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
* the run ends 10 ns after the strobe (clock 60) of its last row, row 17
tran 10n 114.81u 0 20n
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

* ==================================================================
* ratio_column.sp  gain ratio on the whole column, two forced-gain-8 rows
* ==================================================================
* Figures come from the extracted core; melcor.rows reads the rows. Rows 1 and 2 run in tester mode at
* forced gain 8, at two levels. Each gives OUT just before G1 opens (gain 1) and at the clock-60 strobe
* (gain 8): the ratio is the slope of the strobe samples over that of the gain-1 samples. In a gain-1
* row nothing moves OUT between clock 39 and the strobe, so the clock-39 sample stands for it.
* range_step_mV is the pixel-referred difference of the two gains' intercepts against VREF.
* The levels, 10 and 40 mV, keep the gain-1 output 30 mV or more below VTH, where no mismatch sample
* that meets the decision row can balance the comparator at its clock: at 80 mV one sample (sf_cold,
* seed 4) put OUT within 3 mV of VTH, the latch started from balance, and ngspice stopped with
* "timestep too small" in its regeneration. Gain 8 then spans 0.07 to 0.35 V above VREF.
* CI's figure comes from the core's short bench, benches/ratio.sp; this deck runs outside CI (make
* ratio-column, column/melcor_column.toml). level1 and level2 are the bench photodiode's levels;
* solver tolerances come from the configuration; tmax is the transient's largest step.
* The run ends 50 ns after the second row's strobe; nothing later is read.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=3.8f level1=0.010 level2=0.040 tmax=20n
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {trow} 0  {trow+10n} {level1}  {2*trow} {level1}  {2*trow+10n} {level2})
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG8    FG8   0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG1    FG1   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

.option method=gear
.csparam tmax={tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
tran 10n 18.85u 0 $&tmax
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

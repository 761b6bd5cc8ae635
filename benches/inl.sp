* ==================================================================
* inl.sp  low-gain nonlinearity, floating diffusion to output
* ==================================================================
* Figures come from the schematic; melcor.rows reads the rows. Rows 1..17 run at forced gain 1 with
* pixel levels 0..800 mV in 50 mV steps; the strobe samples against the FD steps get an endpoint
* fit, and the worst deviation is given in % of the 0.8 V full scale.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=3.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {2*trow} 0  {2*trow+10n} 0.05  {3*trow} 0.05  {3*trow+10n} 0.1  {4*trow} 0.1  {4*trow+10n} 0.15
+   {5*trow} 0.15  {5*trow+10n} 0.2  {6*trow} 0.2  {6*trow+10n} 0.25  {7*trow} 0.25  {7*trow+10n} 0.3  {8*trow} 0.3  {8*trow+10n} 0.35
+   {9*trow} 0.35  {9*trow+10n} 0.4  {10*trow} 0.4  {10*trow+10n} 0.45  {11*trow} 0.45  {11*trow+10n} 0.5  {12*trow} 0.5  {12*trow+10n} 0.55
+   {13*trow} 0.55  {13*trow+10n} 0.6  {14*trow} 0.6  {14*trow+10n} 0.65  {15*trow} 0.65  {15*trow+10n} 0.7  {16*trow} 0.7  {16*trow+10n} 0.75
+   {17*trow} 0.75  {17*trow+10n} 0.8)
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG1    FG1   0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG8    FG8   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
tran 10n 115.2u 0 20n
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

* ==================================================================
* ramp.sp  automatic gain over the input ramp: clipping, decisions
* ==================================================================
* Figures come from the schematic; melcor.rows reads the rows. Rows 1 and 2 are dark rows at forced
* gain 1 and 8; rows 3..14 ramp the pixel level from 30 to 800 mV, dense around the 70 mV threshold.
* A point is clipped when its strobe sample leaves VREF - 0.1 .. VREF + 0.9 V or reads more than 1% of
* full scale off; a decision is wrong outside +-25 mV of the threshold.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=3.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {3*trow} 0  {3*trow+10n} 0.03  {4*trow} 0.03  {4*trow+10n} 0.045  {5*trow} 0.045  {5*trow+10n} 0.055
+   {6*trow} 0.055  {6*trow+10n} 0.065  {7*trow} 0.065  {7*trow+10n} 0.075  {8*trow} 0.075  {8*trow+10n} 0.085
+   {9*trow} 0.085  {9*trow+10n} 0.095  {10*trow} 0.095  {10*trow+10n} 0.11  {11*trow} 0.11  {11*trow+10n} 0.2
+   {12*trow} 0.2  {12*trow+10n} 0.4  {13*trow} 0.4  {13*trow+10n} 0.6  {14*trow} 0.6  {14*trow+10n} 0.8)
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {3*trow} {vddd}  {3*trow+10n} 0)
VFG1    FG1   0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {2*trow} {vddd}  {2*trow+10n} 0)
VFG8    FG8   0 pwl(0 0  {2*trow} 0  {2*trow+10n} {vddd}  {3*trow} {vddd}  {3*trow+10n} 0)
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
tran 10n 96u 0 20n
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

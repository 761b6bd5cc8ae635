* ==================================================================
* model_ramp.sp  the column's input ramp as transistors, for the model
* ==================================================================
* Run by melcor.model at tt (command bench model), which puts the corner's header and the netlist of
* the listed cells (the core as its extraction) before this deck and feeds each row's FD levels to
* the model. Automatic gain throughout: row 0 is the warm-up row, rows 1..19 ramp the pixel level
* through 0, 10, 20 mV and benches/ramp.sp's automatic levels (30 to 840 mV, dense around the 70 mV
* threshold) with 150, 200 and 450 mV added; the largest come last, so their lag reaches no other
* row. No level is set at the tt trip (about 64 mV of column step): a row whose OUT lies within a
* few mV of VTH stops ngspice in the latch's regeneration (benches/ratio_column.sp).

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=5.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {2*trow} 0  {2*trow+10n} 0.01  {3*trow} 0.01  {3*trow+10n} 0.02
+   {4*trow} 0.02  {4*trow+10n} 0.03  {5*trow} 0.03  {5*trow+10n} 0.045
+   {6*trow} 0.045  {6*trow+10n} 0.055  {7*trow} 0.055  {7*trow+10n} 0.065
+   {8*trow} 0.065  {8*trow+10n} 0.075  {9*trow} 0.075  {9*trow+10n} 0.085
+   {10*trow} 0.085  {10*trow+10n} 0.095  {11*trow} 0.095  {11*trow+10n} 0.11
+   {12*trow} 0.11  {12*trow+10n} 0.15  {13*trow} 0.15  {13*trow+10n} 0.2
+   {14*trow} 0.2  {14*trow+10n} 0.3  {15*trow} 0.3  {15*trow+10n} 0.45
+   {16*trow} 0.45  {16*trow+10n} 0.6  {17*trow} 0.6  {17*trow+10n} 0.74
+   {18*trow} 0.74  {18*trow+10n} 0.79  {19*trow} 0.79  {19*trow+10n} 0.84)
VTM     TM    0 0
VFG1    FG1   0 0
VFG8    FG8   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* truncation-error tolerance 2 (ngspice takes 1 when the deck holds XSPICE devices): the model's
* figures move no more than at reltol 1e-4 or a 10 ns step (docs/design-notes.md 3.6)
set xtrtol=2
save v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
* the run ends 10 ns after the strobe (clock 60) of its last row, row 19
tran 10n 127.61u 0 20n
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

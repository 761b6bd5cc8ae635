* ==================================================================
* inject.sp  gain ratio by test injection against forced gain
* ==================================================================
* Figures come from the column with the extracted core; melcor.rows reads the rows. Tester mode with
* injection: rows 1..5 at forced gain 1 and rows 6..10 at forced gain 8, each group at the same five
* VINJ levels, with no pixel charge. The injection procedure (melcor.gain_ratio) sees only VINJ, the
* gain and the strobe sample; the direct ratio uses the measured column steps of the same rows.
* The bench photodiode starts emptied with its edge charge spent (vstart 1.8 V, above the edge band of
* benches/lib/drivers.spice), so the diode gives and takes nothing in any row. That is the state of a
* pixel in the array: in tester mode each injected row is another pixel row of the column, with the same
* history as the row before it (read every frame, dark during the test), so every row of the record
* starts from the same emptied diode, and none inherits the charge of the row read before it, as one
* bench pixel read ten times in a row would. TX's edge lifts the empty node past the transistor's
* barrier and above FD, where the transistor stays off. From the lit benches' start (1 aC) the
* transistor would emit its own source-side charge over the first rows (7 aC in the first dark row at
* tt, falling as ln((N + 1) / N)), gain-1 rows first: a ratio error of 2.17 % at tt (`signoff sim
* signoff/melcor.toml inject --corner tt --samples 0`, 2026-12-23), the one bench pixel's history and
* not the array's.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=3.8f
.param vinj1=0.03 vinj2=0.06 vinj3=0.09 vinj4=0.12 vinj5=0.15
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice
.param vstart=1.8

VVINJ   VINJ_SET 0 pwl(0 0  {trow} 0  {trow+10n} {vinj1}  {2*trow} {vinj1}  {2*trow+10n} {vinj2}
+   {3*trow} {vinj2}  {3*trow+10n} {vinj3}  {4*trow} {vinj3}  {4*trow+10n} {vinj4}  {5*trow} {vinj4}  {5*trow+10n} {vinj5}
+   {6*trow} {vinj5}  {6*trow+10n} {vinj1}  {7*trow} {vinj1}  {7*trow+10n} {vinj2}  {8*trow} {vinj2}  {8*trow+10n} {vinj3}
+   {9*trow} {vinj3}  {9*trow+10n} {vinj4}  {10*trow} {vinj4}  {10*trow+10n} {vinj5})
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VINJEN  INJEN 0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG1    FG1   0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {6*trow} {vddd}  {6*trow+10n} 0)
VFG8    FG8   0 pwl(0 0  {6*trow} 0  {6*trow+10n} {vddd})
VQSET   QSET  0 0

* reltol 1e-4: at 1e-3 an earlier version read 0.56 % at sf_cold against 0.126 % at 1e-4
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
* the run ends 10 ns after the strobe (clock 60) of its last row, row 10
tran 10n 70.01u 0 20n
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

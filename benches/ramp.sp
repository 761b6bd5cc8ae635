* ==================================================================
* ramp.sp  automatic gain over the input ramp: clipping, decisions
* ==================================================================
* Figures come from the column with the extracted core; melcor.rows reads the rows. Rows 1 and 2 are dark rows at forced
* gain 1 and 8. Rows 3..9 run at forced gain 8 in 5 % steps of level from 97 to 130 mV, so that at
* every corner one of them lies at or past the threshold + 25 mV + the worst trip error
* (70 + 25 + 16.9 = 111.9 mV, pixel-referred; the trip error of 30 seeds at ff_hot, docs/review.md R16)
* (qgain gives 0.95 (ss_hot) to 1.12 (ff_hot) V of column step a volt of level, `make decide-corners`,
* 2026-12-23); the first of them at or past the top lies 0.3 % (tt) to 7 % (ff_hot) beyond it
* (g8_top_mV 112.2 to 119.7, clean-clone CI run of commit 1a694ee). Rows 10..22 ramp the pixel level from 30 to
* 840 mV in automatic gain, dense around the 70 mV threshold, and in 6.5 % steps from 740 mV, so the
* first row at or past the 0.8 V full scale lies within 0.85 V at every corner; the largest rows come
* last, so their lag reaches no judged row. A gain-1 point is clipped when
* its strobe sample leaves VREF - 0.1 .. VREF + 0.9 V or reads more than 1 % of full scale off; a
* gain-8 point when it lies more than 1 % of the gain-8 range (1 mV at the pixel) off the gain-8 line
* fitted over the gain-8 points up to 50 mV. Points are judged up to the first at or past the full
* scale (gain 1) and the 111.9 mV top (forced gain 8). A decision is wrong outside +-25 mV of the
* threshold. swing_V is the largest automatic step.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=5.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {3*trow} 0  {3*trow+10n} 0.097  {4*trow} 0.097  {4*trow+10n} 0.102
+   {5*trow} 0.102  {5*trow+10n} 0.107  {6*trow} 0.107  {6*trow+10n} 0.112  {7*trow} 0.112
+   {7*trow+10n} 0.118  {8*trow} 0.118  {8*trow+10n} 0.124  {9*trow} 0.124  {9*trow+10n} 0.13
+   {10*trow} 0.13  {10*trow+10n} 0.03  {11*trow} 0.03  {11*trow+10n} 0.045  {12*trow} 0.045
+   {12*trow+10n} 0.055  {13*trow} 0.055  {13*trow+10n} 0.065  {14*trow} 0.065
+   {14*trow+10n} 0.075  {15*trow} 0.075  {15*trow+10n} 0.085  {16*trow} 0.085
+   {16*trow+10n} 0.095  {17*trow} 0.095  {17*trow+10n} 0.11  {18*trow} 0.11  {18*trow+10n} 0.3
+   {19*trow} 0.3  {19*trow+10n} 0.6  {20*trow} 0.6  {20*trow+10n} 0.74  {21*trow} 0.74
+   {21*trow+10n} 0.79  {22*trow} 0.79  {22*trow+10n} 0.84)
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {10*trow} {vddd}  {10*trow+10n} 0)
VFG1    FG1   0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {2*trow} {vddd}  {2*trow+10n} 0)
VFG8    FG8   0 pwl(0 0  {2*trow} 0  {2*trow+10n} {vddd}  {10*trow} {vddd}  {10*trow+10n} 0)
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
* the run ends 10 ns after the strobe (clock 60) of its last row, row 22
tran 10n 146.81u 0 20n
wrdata rows.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

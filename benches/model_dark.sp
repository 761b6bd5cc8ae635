* ==================================================================
* model_dark.sp  the column's dark rows at forced gain 1 and 8
* ==================================================================
* Run by melcor.model (command bench model), which puts the corner's header and the netlist of the
* listed cells (the core as its extraction) before this deck. The whole column with the sequencer:
* row 0 is the warm-up row (it reads out the photodiode's start charge), row 1 a dark row at forced
* gain 1 and row 2 one at forced gain 8. Their strobe samples, less the model's OUT for the column
* step that the follower curve gives their FD levels, are the model's output offsets: the pixel side
* (COL still settling at the reset sample, RST and TX feedthrough) moves the dark level, and the core
* alone does not see it.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=5.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 0
VTM     TM    0 pwl(0 0  {trow} 0  {trow+10n} {vddd})
VFG1    FG1   0 pwl(0 0  {trow} 0  {trow+10n} {vddd}  {2*trow} {vddd}  {2*trow+10n} 0)
VFG8    FG8   0 pwl(0 0  {2*trow} 0  {2*trow+10n} {vddd})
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
* the run ends 10 ns after the strobe (clock 60) of its last row, row 2
tran 10n 18.81u 0 20n
wrdata dark.txt v(col) v(fd) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(vinj) v(injen)
.endc
.end

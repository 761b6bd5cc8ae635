* ==================================================================
* ratio.sp  high-to-low gain ratio on the core, two forced-gain-8 rows
* ==================================================================
* Figures come from the extracted core; melcor.rows reads the rows. The core with the column's lines
* (benches/lib/core_lines.spice: supplies, the edge's bias, reference and controls with this column's
* shares, the sequencer in d_cosim through its output cells, the column's own ls_up and VREF
* decoupling), its ls_down back to the sequencer, the ADC's 1 pF and 40 fF of wire on OUT, and COL
* from the pixel follower's stand-in (benches/lib/follower.spice: 40 kOhm onto the 2 pF line), so
* COL's step is the pixel-referred level.
* Two rows run in tester mode at forced gain 8, at levels of 10 and 100 mV. Each gives OUT just before
* G1 opens (gain 1) and at the clock-60 strobe (gain 8): the ratio is the slope of the strobe samples
* over that of the gain-1 samples. In a gain-1 row nothing moves OUT between clock 39 and the strobe,
* so the clock-39 sample stands for it. range_step_mV is the pixel-referred difference of the two
* gains' intercepts against VREF. No warm-up row: the operating point is the sequencer's reset word
* (CDS reset closed, comparator in reset), the state every row starts from, and the first row reads as
* a row (gain_ratio 7.98291 against 7.98307 after a warm-up row at tt, 30 mismatch samples within
* 0.00017 of theirs, docs/design-notes.md 2.18); melcor.rows judges from row 0. tmax is at most half
* the 100 ns clock: a longer step can skip the clock's low half between two of the clock's breakpoints
* (sequencer.spice), and the sequencer loses a clock (at 100 ns gain1 read -0.07). The 100 mV row puts
* OUT 0.82 V above VREF at the strobe, near the top of gain 8. At the comparator clock the gain-1
* output lies 32 to 33 mV above VTH (VREF + 70 mV) at every corner (29.5 mV in the nearest of 30
* samples at tt; vth_gap_mV), the 10 mV row 57 mV below: far from the trip of any sample that meets
* the decision row, where the comparator would start from balance. On the whole column, a level that
* put OUT within 3 mV of VTH (sf_cold, seed 4) started the latch from balance, and ngspice stopped
* with "timestep too small" in its regeneration. The whole column's deck of this figure is
* benches/ratio_column.sp (make ratio-column). The two agree within the benches' numerical floor once
* the column's COL, which still falls by about 0.1 mV after the comparator's sample, is read at the
* strobe (make equivalence, docs/design-notes.md 2.18). reltol and abstol come from the
* configuration, chgtol from this deck; tmax is the transient's largest step. The run ends 50 ns after
* the second row's strobe; nothing later is read.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} level1=0.010 level2=0.100 tmax=50n
.include circuits/core.spice
.include circuits/bias.spice
.include circuits/ctrl_driver.spice
.include circuits/ls_up.spice
.include circuits/ls_down.spice
.include benches/lib/drivers.spice
.include benches/lib/core_lines.spice
.include benches/lib/follower.spice

* ---- row levels and tester pins ----
VQSET   QSET  0 pwl(0 {level1}  {trow} {level1}  {trow+10n} {level2})
VTM     TM    0 {vddd}
VFG8    FG8   0 {vddd}
VFG1    FG1   0 0
VINJEN  INJEN 0 0

* ---- the core, its down-shifter and loads ----
XCORE   COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN VBN VBNC VBP VBPC VDDA 0 core
XLSDOWN CMPP CMPN CMP VDDD 0 ls_down
XWOUT   OUT 0 cparasitic c=40f
XCADC   OUT 0 cap_cmim w=25.75u l=25.75u

* the down-shifter holds its last decision, undefined at power-up: a nodeset at the state the
* operating point finds (node_a low) spares Newton the choice; without it one of the 155 runs
* (sf_cold, seed 25) reached the operating point only through ngspice's transient fallback
.nodeset v(xlsdown.node_a)=0 v(xlsdown.node_b)={vddd}
* chgtol 0.1 fC: the down-shifter's latch nodes (about 2.5 fF) swing about 3 fC, under the default 10 fC,
* so truncation error hardly bounds the step in their flip, and a step across it could stop ngspice
* with "timestep too small" (docs/design-notes.md 2.10); a run takes about 1.4 times the CPU time
.option method=gear chgtol=1e-16
.csparam tmax={tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(injen)
tran 10n 12.45u 0 $&tmax
wrdata rows.txt v(col) v(out) v(exp) v(vref) v(qset) v(tm) v(fg1) v(fg8) v(injen)
.endc
.end

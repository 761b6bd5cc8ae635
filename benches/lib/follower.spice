* ==================================================================
* follower.spice  pixel follower's output onto the column line
* ==================================================================
* The core benches' stand-in for the pixel: a source at the follower's reset level that steps down by
* the row's level (QSET, volts at the pixel output, from the deck) over the transfer, clocks 17 to 22
* of each row, and returns over clock 61 (after the strobe at 60, before the row select opens at 62),
* behind the follower's output resistance at 5 uA (39.0 to 40.2 kOhm for FD 2.3 to 3.1 V at tt,
* docs/design-notes.md 2.14) onto the column line's 2 pF. No current flows in that resistance once
* COL has settled, so COL's step is the level itself. The sequencer's clock c starts at c x 100 ns of
* the row (sequencer.spice), so the window runs in step with it.
* col_reset: COL at the reset sample, about VDDA - 1.55 V (1.754 V in the whole column at tt).
.param rsf=40k col_reset={vdd - 1.55}
VXFER   XFER     0     pwl(0 0  1.7u 0  2.2u 1  6.1u 1  6.2u 0  {trow} 0) r=0
BCOL    COL_SRC  0     v = {col_reset} - v(QSET) * v(XFER)
RSF     COL_SRC  COL   {rsf}
XWCOL   COL      0     cparasitic c=2p

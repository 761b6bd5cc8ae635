* ==================================================================
* testbed.spice  column with sequencer, sources and loads
* ==================================================================
* The deck defines the row levels and tester pins as sources on QSET, VINJ_SET, TM, INJEN, FG1 and
* FG8 (0 / vddd), and the parameters nclk (clock pulses) and vboost (pixel reset gate). The column's
* supplies are VDDA and VDDD; the edge's blocks have their own (benches/lib/supplies.spice).

* ---- supplies and references ----
.include benches/lib/supplies.spice

* ---- the tester's injection level ----
RVINJ   VINJ_SET VINJ  1k noisy=0
CVINJ   VINJ     0     1p

* ---- the edge's blocks and this column's share of every shared line ----
.include benches/lib/edge.spice
XEBIAS  IREF VREF_SRC VDDAE 0 VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN  edge_bias
XECTRL  CDSRSTN_L CCLK_L INJ_L VDDAE VDDDE 0 RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN  edge_controls
XSBIAS  VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBN VBNL VBNC VBP VBPC VREF_SH 0  share_bias
XSCTRL  RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_H CLK_H INJ_H INJ_HB 0  share_controls
XEROW   PIXRSTN_L TX_L RS_L VDDAE VDDDE VBOOST 0 RST_LN TX_LN RS_LN  edge_row
XSROW   RST_LN TX_LN RS_LN RST TX RS 0  share_row
* the current that the column returns to the reference line, positive into the line
VVREF   VREF     VREF_SH 0

* ---- clock, reset, sequencer and its output cells ----
.include benches/lib/sequencer.spice

* ---- pixel charge and ADC load ----
* qstart: the charge the operating point leaves in the bench photodiode; vstart, if above 0, the level
* it holds PD at instead. The benches start it emptied, as a dark pixel read row after row is: 1 aC
* holds PD 0.12 V above its pinning level, and the warm-up row carries out the edge charge below the
* level at which TX's fall leaves an emptied well (about 0.6 fC; 1.44 V at tt). A bench sets them
* after including this file (the last .param of a name holds for the whole deck).
.param qstart=1a vstart=0
XPD     PD RST QSET 0 photodiode qgain={qgain} qstart={qstart} vstart={vstart}
XCADC   OUT 0 cap_cmim w=25.75u l=25.75u

* ---- the column ----
XCOL    VDDA VDDD 0 VREF VTH VINJ VBN VBNL VBNC VBP VBPC PD RST TX RS RST_H CLK_H INJ_H INJ_HB
+       G1N_L G8_L OUT CMP COL FD column

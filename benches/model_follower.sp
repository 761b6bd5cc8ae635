* ==================================================================
* model_follower.sp  follower transfer curve COL(FD) for the model
* ==================================================================
* Run by melcor.model (command bench model), which puts the corner's header and the netlist of the
* listed cells before this deck. The pixel with its column load and the column line's 2 pF, the
* edge's bias and row driver through the column's shares; RS on at VDDA, TX and RST off, FD driven
* by a source and swept over the whole range at DC. The
* photodiode side of TX holds a bare 0.01 fF, as in benches/noise.sp.

* ---- supplies, references, the edge's blocks and this column's shares (as the testbed) ----
* The row driver holds RS on, TX and RST off; the bias comes through the column's shares.
.param vboost={vdd + 1.3}
.include benches/lib/supplies.spice
.include benches/lib/edge.spice
XEDGE   IREF VREF_SRC VDDL 0 0 VDDL 0 VDDL VDDAE VDDDE VBOOST 0
+       VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_LN TX_LN RS_LN
+       edge_blocks
XSHARE  VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_LN TX_LN RS_LN
+       VBN VBNL VBNC VBP VBPC VREF RST_H CLK_H INJ_H INJ_HB RST TX RS 0
+       edge_share
VFD     FD  0 {vdd}

* ---- follower and its load ----
XCOLLOAD   COL VBNL VBNC 0                             colload
XPIXEL     VDDA 0 RST TX RS PD FD COL                  pixel
XWCOL      COL 0 cparasitic c=2p
CPD        PD  0 0.01f
RPD        PD  0 1e15

.csparam vdda_v={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* FD from 1.6 V (beyond the full scale's 2.1 V at every corner) to VDDA in 5 mV steps
dc vfd 1.6 $&vdda_v 0.005
wrdata follower.txt v(fd) v(col)
.endc
.end

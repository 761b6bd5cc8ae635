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
.include benches/lib/drivers.spice
.include benches/lib/supplies.spice
.include benches/lib/edge.spice
XEBIAS  IREF VREF_SRC VDDAE 0 VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN  edge_bias
XSBIAS  VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBN VBNL VBNC VBP VBPC VREF 0  share_bias
XEROW   VDDL 0 VDDL VDDAE VDDDE VBOOST 0 RST_LN TX_LN RS_LN  edge_row
XSROW   RST_LN TX_LN RS_LN RST TX RS 0  share_row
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

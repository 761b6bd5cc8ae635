* ==================================================================
* banding.sp  a dark column against a bright half of the row
* ==================================================================
* Two columns, each standing for half of a row of 960 on every shared line: the edge's drivers reach
* the node that both load through their resistance times 480 (benches/lib/edge.spice with
* edge_columns=480, row_pixels=960), and each column adds its own share of the line beyond it. The
* victim column reads dark rows at gain 8; the other column reads dark (row 1), the full scale (row 2:
* 820 mV of level, a column step above 0.8 V at every corner) and dark again (row 3, after the bright
* row). A second pair of columns on its own edge, supplies and lines reads dark in every row: the null
* run, in the same transient, so both pairs see the same time steps.
* Each victim's sample is OUT at the clock-60 strobe against ground, so a move of the shared VREF counts
* in full, referred to the pixel by the nominal high gain of 8. A row's shift is the victim's sample less its
* sample in row 1. shift_uV is the largest of the bright pair's, null_uV the largest of the null
* pair's, and banding_uV the largest difference of the two pairs' shifts in the same row: the part
* that the bright column makes.

.param trow=6.4u nclk=1e6 vboost={vdd + 1.3} qgain=5.8f
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/supplies.spice
.include benches/lib/edge.spice
.param edge_columns=480 row_pixels=960
.include benches/lib/clock.spice

* ---- rows and tester pins ----
VQSETB  QSETB 0 pwl(0 0  {2*trow} 0  {2*trow+10n} 0.820  {3*trow} 0.820  {3*trow+10n} 0)
VQSETD  QSETD 0 0
VTM     TM    0 0
VFG1    FG1   0 0
VFG8    FG8   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0
RVINJ   VINJ_SET VINJ  1k noisy=0
CVINJ   VINJ     0     1p
RVINJ0  VINJ_SET VINJ0 1k noisy=0
CVINJ0  VINJ0    0     1p
.param qstart=1a vstart=0

* ---- the null pair's own supplies and bias current, as the bright pair's ----
VVDDA0  VDDA0_SRC 0     {vdd}
RVDDA0  VDDA0_SRC VDDA0 0.5
CVDDA0  VDDA0     0     1n
VVDDD0  VDDD0_SRC 0     {vddd}
RVDDD0  VDDD0_SRC VDDD0 0.5
CVDDD0  VDDD0     0     1n
IIREF0  VDDAE     IREF0 1u
RIREF0  VDDAE     IREF0 100meg noisy=0

* ---- VTH for a pair: the bench's 10 kOhm and 1 pF a column, for two columns ----
RVTHP   VTH_SRC   VTHP  5k noisy=0
CVTHP   VTHP      0     2p
RVTH0   VTH_SRC   VTH0  5k noisy=0
CVTH0   VTH0      0     2p

* ---- the four columns' sequencers (Icarus through d_cosim) ----
* Column 0 (the bright pair's victim) gives the row's lines to both edges; each column's own decision
* sets its own gain switches. rtl/seq_columns_cosim.sv holds the four, since one Icarus image serves a run.
ABRIN   [CLK RSTN TM INJEN FG1 FG8 CMP CMPB CMPV0 CMPB0]
+       [DCLK DRSTN DTM DINJEN DFG1 DFG8 DCMP DCMPB DCMPV0 DCMPB0] bridge_in
ASEQ    [DCLK DRSTN DTM DINJEN DFG1 DFG8 DCMP DCMPB DCMPV0 DCMPB0]
+       [DPIXRSTN DTX DSEL DCDSRSTN DG1N DG8 DCCLK DINJ DSMP DEXP DG1NB DG8B DEXPB DG1NV0 DG8V0 DEXPV0
+        DG1NB0 DG8B0 DEXPB0] sequencers
.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq_columns_cosim.vvp"]
* the output cells invert, so the bridge carries the complement of each switch line
AITX    DTX      DTXB_      output_invert
AIRS    DSEL     DSELB_     output_invert
AICDS   DCDSRSTN DCDSRSTNB_ output_invert
AICLK   DCCLK    DCCLKB_    output_invert
AIINJ   DINJ     DINJB_     output_invert
AIG1    DG1N     DG1NB_     output_invert
AIG8    DG8      DG8B_      output_invert
AIG1B   DG1NB    DG1NBB_    output_invert
AIG8B   DG8B     DG8BB_     output_invert
AIG1V0  DG1NV0   DG1NV0B_   output_invert
AIG8V0  DG8V0    DG8V0B_    output_invert
AIG1B0  DG1NB0   DG1NB0B_   output_invert
AIG8B0  DG8B0    DG8B0B_    output_invert
ABROUT  [DPIXRSTN DTXB_ DSELB_ DCDSRSTNB_ DCCLKB_ DINJB_ DG1NB_ DG8B_ DEXP DG1NBB_ DG8BB_ DEXPB
+        DG1NV0B_ DG8V0B_ DEXPV0 DG1NB0B_ DG8B0B_ DEXPB0]
+       [PIXRSTN_L TX_S RS_S CDSRSTN_S CCLK_S INJ_S G1N_S G8_S EXP G1NB_S G8B_S EXPB
+        G1NV0_S G8V0_S EXPV0 G1NB0_S G8B0_S EXPB0] bridge_out
* sequencer output cells
XBTX    TX_S      TX_L      VDDL 0 lv_cell
XBRS    RS_S      RS_L      VDDL 0 lv_cell
XBCDS   CDSRSTN_S CDSRSTN_L VDDL 0 lv_cell
XBCLK   CCLK_S    CCLK_L    VDDL 0 lv_cell
XBINJ   INJ_S     INJ_L     VDDL 0 lv_cell
XBG1    G1N_S     G1N_L     VDDL 0 lv_cell
XBG8    G8_S      G8_L      VDDL 0 lv_cell
XBG1B   G1NB_S    G1NB_L    VDDL 0 lv_cell
XBG8B   G8B_S     G8B_L     VDDL 0 lv_cell
XBG1V0  G1NV0_S   G1NV0_L   VDDL 0 lv_cell
XBG8V0  G8V0_S    G8V0_L    VDDL 0 lv_cell
XBG1B0  G1NB0_S   G1NB0_L   VDDL 0 lv_cell
XBG8B0  G8B0_S    G8B0_L    VDDL 0 lv_cell

* ---- the bright pair: the edge's blocks at 480 columns, a share for each column ----
XEBIAS  IREF VREF_SRC VDDAE 0 VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN edge_bias
XECTRL  CDSRSTN_L CCLK_L INJ_L VDDAE VDDDE 0 RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN edge_controls
XEROW   PIXRSTN_L TX_L RS_L VDDAE VDDDE VBOOST 0 RST_LN TX_LN RS_LN edge_row
XSBV    VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBNV VBNLV VBNCV VBPV VBPCV VREFV 0 share_bias
XSCV    RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_HV CLK_HV INJ_HV INJ_HBV 0 share_controls
XSRV    RST_LN TX_LN RS_LN RSTV TXV RSV 0 share_row
XSBB    VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBNB VBNLB VBNCB VBPB VBPCB VREFB 0 share_bias
XSCB    RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_HB CLK_HB INJ_HBR INJ_HBB 0 share_controls
XSRB    RST_LN TX_LN RS_LN RSTB TXB RSB 0 share_row
XPDV    PDV RSTV QSETD 0 photodiode qgain={qgain} qstart={qstart} vstart={vstart}
XPDB    PDB RSTB QSETB 0 photodiode qgain={qgain} qstart={qstart} vstart={vstart}
XCADCV  OUTV 0 cap_cmim w=25.75u l=25.75u
XCADCB  OUTB 0 cap_cmim w=25.75u l=25.75u
XCOLV   VDDA VDDD 0 VREFV VTHP VINJ VBNV VBNLV VBNCV VBPV VBPCV PDV RSTV TXV RSV RST_HV CLK_HV INJ_HV INJ_HBV
+       G1N_L G8_L OUTV CMP COLV FDV column
XCOLB   VDDA VDDD 0 VREFB VTHP VINJ VBNB VBNLB VBNCB VBPB VBPCB PDB RSTB TXB RSB RST_HB CLK_HB INJ_HBR INJ_HBB
+       G1NB_L G8B_L OUTB CMPB COLB FDB column

* ---- the null pair, on its own edge, supplies and bias current ----
XEBIAS0 IREF0 VREF_SRC VDDAE 0 VBN_LN0 VBNL_LN0 VBNC_LN0 VBP_LN0 VBPC_LN0 VREF_LN0 edge_bias
XECTRL0 CDSRSTN_L CCLK_L INJ_L VDDAE VDDDE 0 RST_H_LN0 CLK_H_LN0 INJ_H_LN0 INJ_HB_LN0 edge_controls
XEROW0  PIXRSTN_L TX_L RS_L VDDAE VDDDE VBOOST 0 RST_LN0 TX_LN0 RS_LN0 edge_row
XSBV0   VBN_LN0 VBNL_LN0 VBNC_LN0 VBP_LN0 VBPC_LN0 VREF_LN0 VBNV0 VBNLV0 VBNCV0 VBPV0 VBPCV0 VREFV0 0 share_bias
XSCV0   RST_H_LN0 CLK_H_LN0 INJ_H_LN0 INJ_HB_LN0 RST_HV0 CLK_HV0 INJ_HV0 INJ_HBV0 0 share_controls
XSRV0   RST_LN0 TX_LN0 RS_LN0 RSTV0 TXV0 RSV0 0 share_row
XSBB0   VBN_LN0 VBNL_LN0 VBNC_LN0 VBP_LN0 VBPC_LN0 VREF_LN0 VBNB0 VBNLB0 VBNCB0 VBPB0 VBPCB0 VREFB0 0 share_bias
XSCB0   RST_H_LN0 CLK_H_LN0 INJ_H_LN0 INJ_HB_LN0 RST_HB0 CLK_HB0 INJ_HBR0 INJ_HBB0 0 share_controls
XSRB0   RST_LN0 TX_LN0 RS_LN0 RSTB0 TXB0 RSB0 0 share_row
XPDV0   PDV0 RSTV0 QSETD 0 photodiode qgain={qgain} qstart={qstart} vstart={vstart}
XPDB0   PDB0 RSTB0 QSETD 0 photodiode qgain={qgain} qstart={qstart} vstart={vstart}
XCADCV0 OUTV0 0 cap_cmim w=25.75u l=25.75u
XCADCB0 OUTB0 0 cap_cmim w=25.75u l=25.75u
XCOLV0  VDDA0 VDDD0 0 VREFV0 VTH0 VINJ0 VBNV0 VBNLV0 VBNCV0 VBPV0 VBPCV0 PDV0 RSTV0 TXV0 RSV0 RST_HV0 CLK_HV0
+       INJ_HV0 INJ_HBV0 G1NV0_L G8V0_L OUTV0 CMPV0 COLV0 FDV0 column
XCOLB0  VDDA0 VDDD0 0 VREFB0 VTH0 VINJ0 VBNB0 VBNLB0 VBNCB0 VBPB0 VBPCB0 PDB0 RSTB0 TXB0 RSB0 RST_HB0 CLK_HB0
+       INJ_HBR0 INJ_HBB0 G1NB0_L G8B0_L OUTB0 CMPB0 COLB0 FDB0 column

* the shift is a few uV at the pixel: tolerances well below it
.option method=gear reltol=1e-4 chgtol=1e-16
.csparam vddd_v={vddd}
.control
set num_threads=1
save v(outv) v(outv0) v(colb) v(expv) v(exp) v(expb) v(expv0) v(expb0)
tran 10n 31.65u 0 50n

* ---- each victim's strobe sample, rows 1 to 3 ----
let trow = 6.4u
let row = 1
let sample = vector(3)
let sample0 = vector(3)
let bad = 0
while row < 4
  let ts = row * trow + 6.0u
  let tx = row * trow + 5.9u
  meas tran out_v find v(outv) at=$&ts
  meas tran out_v0 find v(outv0) at=$&ts
  meas tran exp_v find v(exp) at=$&tx
  meas tran exp_v0 find v(expv0) at=$&tx
  meas tran exp_b find v(expb) at=$&tx
  meas tran exp_b0 find v(expb0) at=$&tx
  let sample[row - 1] = out_v
  let sample0[row - 1] = out_v0
  * both victims and the null pair's other column at gain 8; the bright column at gain 1 in row 2
  if exp_v < 0.5 * vddd_v
    let bad = 1
  end
  if exp_v0 < 0.5 * vddd_v
    let bad = 1
  end
  if exp_b0 < 0.5 * vddd_v
    let bad = 1
  end
  if row = 2
    if exp_b > 0.5 * vddd_v
      let bad = 1
    end
  end
  let row = row + 1
end

* ---- the bright column's step in row 2: the full scale at least ----
let tr = 2 * trow + 1.59u
let tsig = 2 * trow + 3.59u
meas tran col_reset find v(colb) at=$&tr
meas tran col_signal find v(colb) at=$&tsig
let bright_step = col_reset - col_signal
echo "bright_step_V = $&bright_step"

* ---- shifts referred to the pixel by the high gain of 8, in uV ----
let shift = abs(sample - sample[0]) / 8 * 1e6
let shift0 = abs(sample0 - sample0[0]) / 8 * 1e6
let pattern = abs((sample - sample[0]) - (sample0 - sample0[0])) / 8 * 1e6
let shift_uv = vecmax(shift)
let null_uv = vecmax(shift0)
let banding_uv = vecmax(pattern)
let same_row = pattern[1]
let row_after = pattern[2]
let floor_row = abs(sample[0] - sample0[0]) / 8 * 1e6
echo "bright in this row $&same_row uV, in the row before $&row_after uV; pairs apart in the dark row 1 $&floor_row uV"
if bad > 0
  echo "a column took the wrong gain: no figures"
else
  if bright_step < 0.8
    echo "the bright column's step is short of the 0.8 V full scale: no figures"
  else
    echo "shift_uV = $&shift_uv"
    echo "null_uV = $&null_uv"
    echo "banding_uV = $&banding_uv"
  end
end
.endc
.end

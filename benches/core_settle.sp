* ==================================================================
* core_settle.sp  core alone: high-gain settling 2 us after the flip
* ==================================================================
* The core (extracted under signoff run) in one row at forced gain 8 near the top of its range. COL
* is the pixel follower's output: a step source behind the pixel's output resistance at 5 uA (39 to
* 40 kOhm for FD 2.3 to 3.1 V at tt, docs/design-notes.md 2.14) onto the 2 pF column line. The CDS
* reset and the comparator clock come from the edge's control drivers, G1 and G8 from the column's own
* shifters, all driven through the bench's lv_buffer cells by PWL logic lines with 1 ns edges, on the
* row timing of
* the architecture (clock c at c x 100 ns): CDS reset until 16, the transfer over 17-22, the
* comparator clock at 36-38, G1 opens at 39 and G8 closes at 40; then the switches hold for 6 us.
* Bias, VREF and the controls as the column's shares of the edge's lines (benches/lib/edge.spice, with
* the column's 0.3 pF on VREF); VTH through its bench line; OUT drives the ADC's
* 1 pF and its wire. The settling error compares OUT at the clock-40 edge + 2 us with OUT at the
* end, as a share of the high-gain output. flip_ratio is the high-gain output over the gain-1 output
* just before the flip (clock 38.5); vg_mv is VG's offset from VREF at the end.

.param level=0.090 rsf=40k
.param tflip=4.0u
.include circuits/core.spice
.include circuits/bias.spice
.include circuits/ls_up.spice
.include circuits/ctrl_driver.spice
.include benches/lib/drivers.spice

* ---- supplies, references, the edge's bias and controls and this column's shares ----
.param vboost={vdd + 1.3}
.include benches/lib/supplies.spice
.include benches/lib/edge.spice
XEBIAS  IREF VREF_SRC VDDAE 0 VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN  edge_bias
XECTRL  CDS_L CCLK_L 0 VDDAE VDDDE 0 RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN  edge_controls
XSBIAS  VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBN VBNL VBNC VBP VBPC VREF 0  share_bias
XSCTRL  RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_H CLK_H INJ_H INJ_HB 0  share_controls
* the column's own decoupling of VREF (circuits/column.spice)
XCVREF  VREF     0     cap_cmim w=11u l=18u
XCVREFM    0 VREF 0 0 sg13_hv_nmos w=66u l=2.5u ng=6

* ---- column line: follower output resistance and 2 pF ----
VPIX    PIX      0     pwl(0 {vdd - 1.45}  1.7u {vdd - 1.45}  2.2u {vdd - 1.45 - level})
RSF     PIX      COL   {rsf}
XWCOL   COL      0     cparasitic c=2p

* ---- logic lines, sequencer output cells, the column's own gain shifters ----
VCDS    CDS_S    0     pwl(0 0  1.6u 0  1.601u {vddd})
VG1N    G1N_S    0     pwl(0 0  3.9u 0  3.901u {vddd})
VG8     G8_S     0     pwl(0 0  {tflip} 0  {tflip + 1n} {vddd})
VCCLK   CCLK_S   0     pwl(0 0  3.6u 0  3.601u {vddd}  3.8u {vddd}  3.801u 0)
XBCDS   CDS_S    CDS_L   VDDL 0 lv_buffer
XBG1    G1N_S    G1N_L   VDDL 0 lv_buffer
XBG8    G8_S     G8_L    VDDL 0 lv_buffer
XBCLK   CCLK_S   CCLK_L  VDDL 0 lv_buffer
XLSG1   G1N_L    G1_HB   G1_H    VDDD VDDA 0 ls_up
XLSG8   G8_L     G8_H    G8_HB   VDDD VDDA 0 ls_up

* ---- the core and its loads ----
XCORE   COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN VBN VBNC VBP VBPC VDDA 0 core
XCADC   OUT      0     cap_cmim w=25.75u l=25.75u
XWOUT   OUT      0     cparasitic c=40f

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(out) v(vref) v(xcore.vg)
tran 10n 10u 0 20n
meas tran out_2us find v(out) at=6.0u
meas tran out_end find v(out) at=10u
meas tran vref_end find v(vref) at=10u
meas tran vg_end find v(xcore.vg) at=10u
meas tran out_g1 find v(out) at=3.85u
let swing = out_end - vref_end
let flip_ratio = swing / (out_g1 - vref_end)
let err_pct = abs(out_2us - out_end) / swing * 100
let vg_mv = (vg_end - vref_end) * 1000
if swing < 0.5
  echo "the high-gain output is too small to judge"
  let err_pct = 100
end
echo "swing_V = $&swing"
echo "flip_ratio = $&flip_ratio"
echo "vg_mv = $&vg_mv"
echo "err_pct = $&err_pct"
.endc
.end

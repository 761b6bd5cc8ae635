* ==================================================================
* core_lines.spice  the core's bias, references and switch lines
* ==================================================================
* Everything a core bench takes from the column besides COL and its loads: the supplies and references
* (supplies.spice), the sequencer with its output cells (sequencer.spice), the edge's bias generator,
* reference buffer and control drivers with this column's share of each of their lines (edge.spice),
* and what the column adds to them (circuits/column.spice): the up-shifters of G1 and G8 and the
* column's VREF decoupling. The deck defines TM, INJEN, FG1, FG8, the parameters nclk, trow and
* vboost, and CMP's source (the core's ls_down). The pixel-row lines (the row driver) belong to the
* column's testbed, not here.

.include benches/lib/supplies.spice
.include benches/lib/edge.spice
.include benches/lib/sequencer.spice

* ---- the edge's bias, reference and controls, this column's share of their lines ----
XEBIAS  IREF VREF_SRC VDDAE 0 VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN  edge_bias
XECTRL  CDSRSTN_L CCLK_L INJ_L VDDAE VDDDE 0 RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN  edge_controls
XSBIAS  VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBN VBNL VBNC VBP VBPC VREF 0  share_bias
XSCTRL  RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_H CLK_H INJ_H INJ_HB 0  share_controls

* ---- the column's own shifters of the gain switches and its VREF decoupling, as the column's ----
XLSG1   G1N_L     G1_HB     G1_H   VDDD VDDA 0 ls_up
XLSG8   G8_L      G8_H      G8_HB  VDDD VDDA 0 ls_up
XCVREF  VREF 0 cap_cmim w=11u l=18u
XCVREFM 0 VREF 0 0 sg13_hv_nmos w=66u l=2.5u ng=6

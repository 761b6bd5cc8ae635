* ==================================================================
* core_lines.spice  the core's bias, references and switch lines
* ==================================================================
* Everything a core bench takes from the column besides COL and its loads: the supplies, the VREF and
* VTH shares and the reference current (supplies.spice), the sequencer with its output cells
* (sequencer.spice), and what the column makes of them for its core (circuits/column.spice): the bias
* block on IREF and one ls_up a switch line of the core. The deck defines TM, INJEN, FG1, FG8, the
* parameter nclk, and CMP's source (the core's ls_down). The pixel's and the injection's lines (their
* output cells, shifters and the row driver) belong to the column's testbed, not here.
* A core bench includes this file alone for its lines, so a column whose bias and common shifters sit
* at the array's edge swaps this file, not the benches.

.include benches/lib/supplies.spice
.include benches/lib/sequencer.spice

* ---- bias, as the column's ----
XBIAS   IREF VBN VBNL VBNC VBP VBPC VDDA 0 bias

* ---- level shifters of the core's switch lines, as the column's ----
XLSCDS  CDSRSTN_L CDSRSTN_H RST_H  VDDD VDDA 0 ls_up
XLSG1   G1N_L     G1_HB     G1_H   VDDD VDDA 0 ls_up
XLSG8   G8_L      G8_H      G8_HB  VDDD VDDA 0 ls_up
XLSCLK  CCLK_L    CLK_H     CLK_HB VDDD VDDA 0 ls_up

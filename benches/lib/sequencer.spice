* ==================================================================
* sequencer.spice  the sequencer in d_cosim and its output cells
* ==================================================================
* The deck defines TM, INJEN, FG1, FG8 and CMP's source (the column's ls_down, or a bench line), the
* parameter nclk (clock pulses) and the logic supply VDDL. The outputs go to the column (G1N_L, G8_L),
* the edge's control drivers (CDSRSTN_L, CCLK_L, INJ_L) and the row driver (PIXRSTN_L, TX_L, RS_L).

* ---- clock, reset and bridges ----
.include benches/lib/clock.spice

* ---- sequencer (Icarus through d_cosim) ----
ABRIN   [CLK RSTN TM INJEN FG1 FG8 CMP] [DCLK DRSTN DTM DINJEN DFG1 DFG8 DCMP] bridge_in
ASEQ    [DCLK DRSTN DTM DINJEN DFG1 DFG8 DCMP]
+       [DPIXRSTN DTX DSEL DCDSRSTN DG1N DG8 DCCLK DINJ DSMP DEXP] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq_cosim.vvp"]
* the output cells invert, so the bridge carries the complement of each switch line
AITX    DTX      DTXB       output_invert
AIRS    DSEL     DSELB      output_invert
AICDS   DCDSRSTN DCDSRSTNB  output_invert
AIG1    DG1N     DG1NB      output_invert
AIG8    DG8      DG8B       output_invert
AICLK   DCCLK    DCCLKB     output_invert
AIINJ   DINJ     DINJB      output_invert
ABROUT  [DPIXRSTN DTXB DSELB DCDSRSTNB DG1NB DG8B DCCLKB DINJB DSMP DEXP]
+       [PIXRSTN_L TX_S RS_S CDSRSTN_S G1N_S G8_S CCLK_S INJ_S SMP EXP] bridge_out

* ---- sequencer output cells ----
XBTX    TX_S      TX_L      VDDL 0 lv_cell
XBRS    RS_S      RS_L      VDDL 0 lv_cell
XBCDS   CDSRSTN_S CDSRSTN_L VDDL 0 lv_cell
XBG1    G1N_S     G1N_L     VDDL 0 lv_cell
XBG8    G8_S      G8_L      VDDL 0 lv_cell
XBCLK   CCLK_S    CCLK_L    VDDL 0 lv_cell
XBINJ   INJ_S     INJ_L     VDDL 0 lv_cell

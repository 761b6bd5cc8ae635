* ==================================================================
* sequencer.spice  bench clock, reset and the sequencer in d_cosim
* ==================================================================
* The deck defines TM, INJEN, FG1, FG8 and CMP's source (the column's ls_down, or a bench line), the
* parameter nclk (clock pulses) and the logic supply VDDL. The outputs go to the column (G1N_L, G8_L),
* the edge's control drivers (CDSRSTN_L, CCLK_L, INJ_L) and the row driver (PIXRSTN_L, TX_L, RS_L).

* ---- clock and reset ----
* Rising edges at k x 100 ns + 1 ns for k = 1 .. nclk, after the reset is released, so count c
* starts at c x 100 ns. The clock is a sine, gated off in the low half after the last edge: a pulse
* source puts four breakpoints a cycle into every transient. VMARK's one breakpoint a cycle, 0.5 ns
* after each rising crossing, makes the input bridge see every edge at the same instant.
VCLKEN  CLKEN    0     pwl(0 1  {nclk * 100n + 70n} 1  {nclk * 100n + 71n} 0)
BCLK    CLK      0     v = {vddd} * v(CLKEN) * (0.5 + 0.5 * sin(2 * pi * 1e7 * (time - 1n)))
VMARK   MARK     0     pwl(0 0  101.5n 0  201.5n 0) r=101.5n
VRSTN   RSTN     0     pwl(0 0 50n 0 52n {vddd})

* ---- sequencer (Icarus through d_cosim) ----
ABRIN   [CLK RSTN TM INJEN FG1 FG8 CMP] [DCLK DRSTN DTM DINJEN DFG1 DFG8 DCMP] bridge_in
* one threshold: a band between in_low and in_high gives an unknown, which Verilog takes as a
* second clock edge
.model bridge_in adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd}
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
.model output_invert d_inverter rise_delay=1e-12 fall_delay=1e-12
ABROUT  [DPIXRSTN DTXB DSELB DCDSRSTNB DG1NB DG8B DCCLKB DINJB DSMP DEXP]
+       [PIXRSTN_L TX_S RS_S CDSRSTN_S G1N_S G8_S CCLK_S INJ_S SMP EXP] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ---- sequencer output cells ----
XBTX    TX_S      TX_L      VDDL 0 lv_cell
XBRS    RS_S      RS_L      VDDL 0 lv_cell
XBCDS   CDSRSTN_S CDSRSTN_L VDDL 0 lv_cell
XBG1    G1N_S     G1N_L     VDDL 0 lv_cell
XBG8    G8_S      G8_L      VDDL 0 lv_cell
XBCLK   CCLK_S    CCLK_L    VDDL 0 lv_cell
XBINJ   INJ_S     INJ_L     VDDL 0 lv_cell

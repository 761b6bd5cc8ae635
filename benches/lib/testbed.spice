* ==================================================================
* testbed.spice  column with sequencer, sources and loads
* ==================================================================
* The deck defines the row levels and tester pins as sources on QSET, VINJ_SET, TM, INJEN, FG1 and
* FG8 (0 / vddd), and the parameters nclk (clock pulses) and vboost (pixel reset gate).

* ---- supplies ----
VVDDA   VDDA_SRC 0     {vdd}
RVDDA   VDDA_SRC VDDA  0.5
CVDDA   VDDA     0     1n
VVDDD   VDDD_SRC 0     {vddd}
RVDDD   VDDD_SRC VDDD  0.5
CVDDD   VDDD     0     1n
* logic supply of the bench drivers, kept apart from the column's power
VVDDL   VDDL     0     {vddd}

* ---- references and bias ----
* VREF is this column's share of a reference line that 1920 columns share: the buffer's 0.5 ohm
* output resistance times the column count, and the 2 pF of MIM decoupling that fits beside one
* column (about 1,350 um2 of cap_cmim). Every column of a row flips at once in a flat image, so the
* share's own flip charge stands for all of them.
.param ref_columns=1920 ref_rout=0.5 ref_cap=2p
VVREF   VREF_SRC 0     1.2
RVREF   VREF_SRC VREF  {ref_rout * ref_columns}
CVREF   VREF     0     {ref_cap}
VVTH    VTH_SRC  0     1.27
RVTH    VTH_SRC  VTH   10k
CVTH    VTH      0     1p
IIREF   VDDA     IREF  1u
RIREF   VDDA     IREF  100meg
RVINJ   VINJ_SET VINJ  1k
CVINJ   VINJ     0     1p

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
XROW    PIXRSTN_L RST       0    row_driver vboost={vboost} vlogic={vddd}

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
XCOL    VDDA VDDD 0 IREF VREF VTH VINJ PD RST TX_L RS_L CDSRSTN_L G1N_L G8_L CCLK_L INJ_L
+       OUT CMP COL FD TX column

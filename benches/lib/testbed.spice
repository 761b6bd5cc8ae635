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
VVREF   VREF_SRC 0     1.2
RVREF   VREF_SRC VREF  50
CVREF   VREF     0     100p
VVTH    VTH_SRC  0     1.27
RVTH    VTH_SRC  VTH   10k
CVTH    VTH      0     1p
IIREF   VDDA     IREF  1u
RIREF   VDDA     IREF  100meg
RVINJ   VINJ_SET VINJ  1k
CVINJ   VINJ     0     1p

* ---- clock and reset ----
* first clock edge at 100 ns, after the reset is released, so count c starts at c x 100 ns
VCLK    CLK      0     pulse(0 {vddd} 100n 2n 2n 48n 100n {nclk})
VRSTN   RSTN     0     pwl(0 0 50n 0 52n {vddd})

* ---- sequencer (Icarus through d_cosim) ----
ABRIN   [CLK RSTN TM INJEN FG1 FG8 CMP] [DCLK DRSTN DTM DINJEN DFG1 DFG8 DCMP] bridge_in
* one threshold: a band between in_low and in_high gives an unknown, which Verilog takes as a
* second clock edge
.model bridge_in adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd}
ASEQ    [DCLK DRSTN DTM DINJEN DFG1 DFG8 DCMP]
+       [DPIXRSTN DTX DSEL DCDSRSTN DG1N DG8 DCCLK DINJ DSMP DEXP] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/seq_cosim.vvp"]
ABROUT  [DPIXRSTN DTX DSEL DCDSRSTN DG1N DG8 DCCLK DINJ DSMP DEXP]
+       [PIXRSTN_L TX_S RS_S CDSRSTN_S G1N_S G8_S CCLK_S INJ_S SMP EXP] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ---- sequencer output cells ----
XBTX    TX_S      TX_L      VDDL 0 lv_buffer
XBRS    RS_S      RS_L      VDDL 0 lv_buffer
XBCDS   CDSRSTN_S CDSRSTN_L VDDL 0 lv_buffer
XBG1    G1N_S     G1N_L     VDDL 0 lv_buffer
XBG8    G8_S      G8_L      VDDL 0 lv_buffer
XBCLK   CCLK_S    CCLK_L    VDDL 0 lv_buffer
XBINJ   INJ_S     INJ_L     VDDL 0 lv_buffer
XROW    PIXRSTN_L RST       0    row_driver vboost={vboost} vlogic={vddd}

* ---- pixel charge and ADC load ----
XPD     PD TX QSET 0 photodiode vhigh={vdd} qgain={qgain}
XCADC   OUT 0 cap_cmim w=25.75u l=25.75u

* ---- the column ----
XCOL    VDDA VDDD 0 IREF VREF VTH VINJ PD RST TX_L RS_L CDSRSTN_L G1N_L G8_L CCLK_L INJ_L
+       OUT CMP COL FD TX column

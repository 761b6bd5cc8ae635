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

* ---- clock, reset, sequencer and its output cells ----
.include benches/lib/sequencer.spice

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

* ==================================================================
* testbed.spice  column with sequencer, sources and loads
* ==================================================================
* The deck defines the row levels and tester pins as sources on QSET, VINJ_SET, TM, INJEN, FG1 and
* FG8 (0 / vddd), and the parameters nclk (clock pulses) and vboost (pixel reset gate).

* ---- supplies, references and bias current ----
.include benches/lib/supplies.spice

* ---- injection level ----
RVINJ   VINJ_SET VINJ  1k
CVINJ   VINJ     0     1p

* ---- clock, reset, sequencer and its output cells ----
.include benches/lib/sequencer.spice

* ---- the pixel's and the injection's output cells, and the row driver ----
XBTX    TX_S      TX_L      VDDL 0 lv_cell
XBRS    RS_S      RS_L      VDDL 0 lv_cell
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

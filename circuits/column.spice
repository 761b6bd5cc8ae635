* ==================================================================
* column.spice  MELCOR column: pixel to ADC sample node
* ==================================================================
* Logic inputs (_L) are 0 / VDDD from the sequencer's cells; RST is the boosted row line.
* A configuration that lists core simulates its extracted layout in place of this schematic.
.include core.spice

.subckt column VDDA VDDD VSS IREF VREF VTH VINJ PD RST TX_L RS_L CDSRSTN_L G1N_L G8_L CCLK_L INJ_L
+              OUT CMP COL FD TX

* ---- bias and column load ----
XBIAS      IREF VBN VBNL VBNC VBP VBPC VDDA VSS           bias
XCOLLOAD   COL VBNL VBNC VSS                              colload

* ---- pixel and test injection ----
XPIXEL     VDDA VSS RST TX RS PD FD COL                   pixel
XINJECT    FD VINJ INJ_H INJ_HB VDDA VSS                  inject

* ---- CDS amplifier and range comparator (drawn core) ----
XCORE      COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN
+          VBN VBNC VBP VBPC VDDA VSS                     core
XLSDOWN    CMPP CMPN CMP VDDD VSS                         ls_down

* ---- level shifters, one a switch line ----
* OUTB serves where the switch is active while the logic line is low (CDS reset, G1).
XLSTX      TX_L      TX        TX_B      VDDD VDDA VSS    ls_up
XLSRS      RS_L      RS        RS_B      VDDD VDDA VSS    ls_up
XLSCDS     CDSRSTN_L CDSRSTN_H RST_H     VDDD VDDA VSS    ls_up
XLSG1      G1N_L     G1_HB     G1_H      VDDD VDDA VSS    ls_up
XLSG8      G8_L      G8_H      G8_HB     VDDD VDDA VSS    ls_up
XLSCLK     CCLK_L    CLK_H     CLK_HB    VDDD VDDA VSS    ls_up
XLSINJ     INJ_L     INJ_H     INJ_HB    VDDD VDDA VSS    ls_up

* ---- estimated wire loads outside the core ----
* The column line itself is the 2 pF lumped load of a tall array. OUT's load is its wire from the
* core to the ADC; the core's own nets (VG, F7, OUT, the folding nodes) take their wiring from the
* core's extraction, and carry none here.
XWCOL      COL VSS cparasitic c=2p
XWOUT      OUT VSS cparasitic c=40f
XWFD       FD  VSS cparasitic c=0.5f

.ends column

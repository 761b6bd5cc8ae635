* ==================================================================
* column.spice  MELCOR column: what one column owns
* ==================================================================
* The pixel, its column load, the drawn core, the test injection, the up-shifters of the two switches
* that the column's own decision sets (G1, G8) and the down-shifter. The rest is shared and sits at the
* array's edge (bias.spice, ctrl_driver.spice) or side (row_driver.spice); a bench brings each shared
* line in as the column's share of it (benches/lib/edge.spice).
* The column's own bias devices are the mirror transistors whose gates take the shared lines: the
* OTA's tail (VBP), folding sinks (VBN) and cascodes (VBNC, VBPC) inside the core, the load's sink
* (VBNL) and cascode (VBNC) inside colload. They mirror the edge's masters at the same length.
* Logic inputs (_L) are 0 / VDDD from the sequencer's cells; RST, TX and RS are the row driver's lines
* (RST boosted); RST_H (CDS reset), CLK_H (comparator clock), INJ_H and INJ_HB (injection) are the
* edge's control lines, 0 / VDDA.
* A configuration that lists core simulates its extracted layout in place of this schematic.
.include core.spice

.subckt column VDDA VDDD VSS VREF VTH VINJ VBN VBNL VBNC VBP VBPC PD RST TX RS RST_H CLK_H INJ_H INJ_HB
+              G1N_L G8_L OUT CMP COL FD

* ---- column load ----
XCOLLOAD   COL VBNL VBNC VSS                              colload

* ---- pixel and test injection ----
XPIXEL     VDDA VSS RST TX RS PD FD COL                   pixel
XINJECT    FD VINJ INJ_H INJ_HB VDDA VSS                  inject

* ---- CDS amplifier and range comparator (drawn core) ----
XCORE      COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN
+          VBN VBNC VBP VBPC VDDA VSS                     core
XLSDOWN    CMPP CMPN CMP VDDD VSS                         ls_down

* ---- level shifters of the column's own gain switches ----
* OUTB serves G1, which is closed while its logic line is low.
XLSG1      G1N_L     G1_HB     G1_H      VDDD VDDA VSS    ls_up
XLSG8      G8_L      G8_H      G8_HB     VDDD VDDA VSS    ls_up

* ---- reference decoupling ----
* What a 12 um slice holds beside the core, 11 x 20 um: 0.3 pF of cap_cmim over 0.7 pF of hv NMOS
* gate (inverted at 1.2 V, six 2.5 um fingers, so its channel stays short at the loop's 20 MHz).
* Every column of a flat image moves the shared line alike; with the MIM alone the CDS amplifier's
* unity-feedback margin fell to 54 deg at ff_hot, -40 C (docs/design-notes.md 2.19).
XCVREF     VREF VSS cap_cmim w=11u l=18u
XCVREFM    VSS VREF VSS VSS sg13_hv_nmos w=66u l=2.5u ng=6

* ---- estimated wire loads outside the core ----
* The column line itself is the 2 pF lumped load of a tall array. OUT's load is its wire from the
* core to the ADC; the core's own nets (VG, F7, OUT, the folding nodes) take their wiring from the
* core's extraction, and carry none here.
XWCOL      COL VSS cparasitic c=2p
XWOUT      OUT VSS cparasitic c=40f
XWFD       FD  VSS cparasitic c=0.5f

.ends column

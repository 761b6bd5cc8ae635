* ==============================================================
* core.spice  CDS amplifier core: OTA, capacitor array, comparator
* ==============================================================
* Drawn as one cell by layout/core.py. VG (the OTA's summing node)
* and F7 (the switched feedback plates) are nets of this cell, so a
* bench probes them as xcore.vg and xcore.f7 on the schematic and
* on the extracted layout alike. Wire loads come from extraction.
.subckt core COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN
+            VBN VBNC VBP VBPC VDDA VSS
XCAPARRAY   COL VG F7 OUT VREF RST_H G1_H G1_HB G8_H VDDA VSS  caparray
XOTA        VREF VG OUT VBN VBNC VBP VBPC VDDA VSS              ota
XCOMPARATOR OUT VTH CLK_H CMPP CMPN VDDA VSS                    comparator
.ends core

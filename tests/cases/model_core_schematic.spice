* core as its schematic: the block instances of circuits/core.spice
.subckt core COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN VBN VBNC VBP VBPC VDDA VSS
XCAPARRAY   COL VG F7 OUT VREF RST_H G1_H G1_HB G8_H VDDA VSS  caparray
XOTA        VREF VG OUT VBN VBNC VBP VBPC VDDA VSS              ota
XCOMPARATOR OUT VTH CLK_H CMPP CMPN VDDA VSS                    comparator
.ends core

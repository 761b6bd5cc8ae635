* core as an extraction: devices and wiring capacitors
.subckt core COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN VBN VBNC VBP VBPC VDDA VSS
X0 VG RST_H OUT VSS sg13_hv_nmos w=0.3u l=0.6u
X1 OUT VBN VSS VSS sg13_hv_nmos w=2u l=1u
C0 VG VSS 1.5f
C1 OUT VSS 3.2f
.ends core

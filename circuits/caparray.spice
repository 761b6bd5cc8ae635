* ==============================================================
* caparray.spice  CDS capacitor array, gain 1 / 8 switches
* ==============================================================
* Cin 8 units COL-VG, Cf1 1 unit VG-OUT, Cf7 7 units VG-F7; 125 fF each,
* top plates (PLUS) on VG. Gain 1: G1 closed (F7 on OUT). Gain 8: G1
* opens, then G8 closes (F7 on VREF). Gates swing 0 / VDDA.
.subckt caparray COL VG F7 OUT VREF RST_H G1_H G1_HB G8_H VDDA VSS
* input, 8 units
XCIN1   VG  COL  cap_cmim  w=9.08u  l=9.08u
XCIN2   VG  COL  cap_cmim  w=9.08u  l=9.08u
XCIN3   VG  COL  cap_cmim  w=9.08u  l=9.08u
XCIN4   VG  COL  cap_cmim  w=9.08u  l=9.08u
XCIN5   VG  COL  cap_cmim  w=9.08u  l=9.08u
XCIN6   VG  COL  cap_cmim  w=9.08u  l=9.08u
XCIN7   VG  COL  cap_cmim  w=9.08u  l=9.08u
XCIN8   VG  COL  cap_cmim  w=9.08u  l=9.08u
* feedback, 1 unit
XCF1    VG  OUT  cap_cmim  w=9.08u  l=9.08u
* switched feedback, 7 units
XCF7A   VG  F7   cap_cmim  w=9.08u  l=9.08u
XCF7B   VG  F7   cap_cmim  w=9.08u  l=9.08u
XCF7C   VG  F7   cap_cmim  w=9.08u  l=9.08u
XCF7D   VG  F7   cap_cmim  w=9.08u  l=9.08u
XCF7E   VG  F7   cap_cmim  w=9.08u  l=9.08u
XCF7F   VG  F7   cap_cmim  w=9.08u  l=9.08u
XCF7G   VG  F7   cap_cmim  w=9.08u  l=9.08u
* CDS reset VG-OUT: minimum size, 0.5..1 fC injected, 22 kOhm
XRESET  VG   RST_H  OUT   VSS   sg13_hv_nmos  w=0.3u  l=0.6u  ng=1
* F7-OUT gate, NMOS half: low OUT; TG <= 2.7 kOhm at VDDA 3.0 V
XPASSN  F7   G1_H   OUT   VSS   sg13_hv_nmos  w=4u    l=0.6u  ng=1
* F7-OUT gate, PMOS half: high OUT
XPASSP  F7   G1_HB  OUT   VDDA  sg13_hv_pmos  w=8u    l=0.6u  ng=2
* F7 to VREF at gain 8: 1.7 kOhm, tau 1.5 ns with Cf7
XHOLD   F7   G8_H   VREF  VSS   sg13_hv_nmos  w=4u    l=0.6u  ng=1
.ends caparray

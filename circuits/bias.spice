* ==============================================================
* bias.spice  reference mirrors and cascode gate biases
* ==============================================================
* Units (mirror by W at the same L, one finger a unit):
*   NMOS unit  w=2.5u l=10u at VBN carries 1 uA (the IREF current)
*   PMOS unit  w=2u   l=4u  at VBP carries 1 uA
* VBNC: sink unit with Vdsat + 0.10..0.15 V under a cascode of
*   w=4u l=1u a uA. VBPC: the same for a PMOS load of w=0.8u l=2u
*   a uA under a cascode of w=2u l=1u a uA.
* Supply: IREF 1 uA plus three 1 uA branches from VDDA.
* No start-up state: every branch is a mirror of IREF.
* VBN feeds the OTA's folding sinks, VBNL the column load's sink: two lines from the same diode,
* each with its own low-pass, so the OTA's folding nodes (about 14 fF each to VBN through the long
* sink gates and their drain bars, drawn) cannot move the column current.

.subckt bias IREF VBN VBNL VBNC VBP VBPC VDDA VSS

* reference diode
XMref   IREF  IREF  VSS   VSS   sg13_hv_nmos w=2.5u  l=10u  ng=1  ; NMOS unit, 1 uA

* VBN and VBNL low-pass, 800 kHz each
* Outside the diode loop, so that loop keeps a single pole. The column load's gates kick VBNL when
* the row select opens; the 0.2 us time constant lets it recover well inside one row. VBN takes the
* folding nodes' kick at a gain-8 row's end, which VBNL no longer sees.
XRvbn   IREF  VBN   VSS         rhigh        w=0.5u  l=30u        ; 100 kOhm, gates only: no drop
XCvbn   VBN   VSS               cap_cmim     w=36.5u l=36.5u      ; 2 pF
XRvbnl  IREF  VBNL  VSS         rhigh        w=0.5u  l=30u        ; 100 kOhm, the column load's gates
XCvbnl  VBNL  VSS               cap_cmim     w=36.5u l=36.5u      ; 2 pF, as VBN: the load's own kick

* VBP
XMnp    VBP   VBN   VSS   VSS   sg13_hv_nmos w=2.5u  l=10u  ng=1  ; NMOS unit, 1 uA
XMpdio  VBP   VBP   VDDA  VDDA  sg13_hv_pmos w=2u    l=4u   ng=1  ; PMOS unit diode

* VBPC
XMnpc   VBPC  VBN   VSS   VSS   sg13_hv_nmos w=2.5u  l=10u  ng=1  ; NMOS unit, 1 uA
XMpcdio VBPC  VBPC  VDDA  VDDA  sg13_hv_pmos w=1u    l=8u   ng=1  ; cascode Vsg + load Vdsat + 0.12 V

* VBNC
XMpnc   VBNC  VBP   VDDA  VDDA  sg13_hv_pmos w=2u    l=4u   ng=1  ; PMOS unit, 1 uA
XMncdio VBNC  VBNC  VSS   VSS   sg13_hv_nmos w=1u    l=13u  ng=1  ; cascode Vgs + unit Vdsat + 0.12 V

.ends bias

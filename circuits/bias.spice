* ==============================================================
* bias.spice  edge bias generator: filtered references, line masters
* ==============================================================
* One generator at the array's edge for the 960 columns of a side. Each line is driven by a master,
* a diode of the column devices' unit at their current density, fed from a long current source:
*   VBN   OTA folding sinks   NMOS unit w=2.5u l=10u at 1 uA   2.89 pF a column
*   VBNL  column load's sink  NMOS unit w=2.5u l=10u at 1 uA   0.39 pF a column
*   VBNC  NMOS cascodes       NMOS unit w=1u   l=13u at 1 uA   0.08 pF a column
*   VBP   OTA tail            PMOS unit w=2u   l=4u  at 1 uA   0.68 pF a column
*   VBPC  PMOS cascodes       PMOS unit w=1u   l=8u  at 1 uA   0.03 pF a column
* (the columns' gate capacitance on each line at tt, docs/design-notes.md 2.19). A master's 1/gm
* and the line's metal drive the line's whole capacitance (960 columns, the master's own gate and
* the wire) with a time constant of at most 0.2 us at the last column, so a row's kicks recover
* within 0.2 us (196 ns at ss_hot the longest). A diode's noise on its line is about gamma kT/C of
* the whole line, whatever its gm. 4.85 mA from VDDA at tt: 17 uW a column.
* The sources' gates come from 1 uA references through rhigh/cap_cmim low-passes near 70 Hz (IREF's
* shot noise and the reference diodes' noise stop there); the PMOS sources' filter holds to VDDA and
* the NMOS sources' to VSS, so a supply step moves neither source's gate-source voltage. The sources
* are long (gm/Id 1.6 and 2.2 against the masters' 5 to 6): their noise adds about a quarter.
* Nothing is self-biased: every branch is a mirror of IREF, so no start-up state exists.

.subckt bias IREF VBN VBNL VBNC VBP VBPC VDDA VSS

* ---- reference chain, 1 uA a branch ----
XMref   IREF  IREF  VSS   VSS   sg13_hv_nmos w=2.5u  l=10u  ng=1    ; NMOS unit, IREF
XMnp    PREF  IREF  VSS   VSS   sg13_hv_nmos w=2.5u  l=10u  ng=1    ; NMOS unit, 1 uA
XMpdio  PREF  PREF  VDDA  VDDA  sg13_hv_pmos w=1u    l=20u  ng=1    ; PMOS source unit, diode
XRpf    PREF  VPF   VSS         rhigh        w=0.5u  l=360u         ; 1.2 MOhm
XCpf    VPF   VDDA              cap_cmim     w=36.5u l=36.5u        ; 2 pF to VDDA: 70 Hz
XMpn    NREF  VPF   VDDA  VDDA  sg13_hv_pmos w=1u    l=20u  ng=1    ; PMOS source unit, 1 uA
XMndio  NREF  NREF  VSS   VSS   sg13_hv_nmos w=0.5u  l=20u  ng=1    ; NMOS source unit, diode
XRnf    NREF  VNF   VSS         rhigh        w=0.5u  l=360u         ; 1.2 MOhm
XCnf    VNF   VSS               cap_cmim     w=36.5u l=36.5u        ; 2 pF to VSS: 70 Hz

* ---- VBN: 3240 units, 3.24 mA; 1/gm 49 ohm (61 at ss_hot) into 3.0 nF ----
XMbn    VBN   VBN   VSS   VSS   sg13_hv_nmos w=8100u l=10u  ng=3240 ; master
XMsbn   VBN   VPF   VDDA  VDDA  sg13_hv_pmos w=3240u l=20u  ng=3240 ; source

* ---- VBNL: 432 units, 0.43 mA; 1/gm 370 ohm (458) into 0.40 nF ----
XMbnl   VBNL  VBNL  VSS   VSS   sg13_hv_nmos w=1080u l=10u  ng=432  ; master
XMsbnl  VBNL  VPF   VDDA  VDDA  sg13_hv_pmos w=432u  l=20u  ng=432  ; source

* ---- VBNC: 156 units, 0.16 mA; 1/gm 1.7 kOhm (2.2) into 86 pF ----
XMbnc   VBNC  VBNC  VSS   VSS   sg13_hv_nmos w=156u  l=13u  ng=156  ; master: cascode Vgs + unit Vdsat + 0.12 V
XMsbnc  VBNC  VPF   VDDA  VDDA  sg13_hv_pmos w=156u  l=20u  ng=156  ; source

* ---- VBP: 912 units, 0.91 mA; 1/gm 214 ohm (266) into 0.68 nF ----
XMbp    VBP   VBP   VDDA  VDDA  sg13_hv_pmos w=1824u l=4u   ng=912  ; master
XMsbp   VBP   VNF   VSS   VSS   sg13_hv_nmos w=456u  l=20u  ng=912  ; source

* ---- VBPC: 84 units, 84 uA; 1/gm 4.5 kOhm (5.6) into 34 pF ----
XMbpc   VBPC  VBPC  VDDA  VDDA  sg13_hv_pmos w=84u   l=8u   ng=84   ; master: cascode Vsg + load Vdsat + 0.12 V
XMsbpc  VBPC  VNF   VSS   VSS   sg13_hv_nmos w=42u   l=20u  ng=84   ; source

.ends bias

* ==============================================================
* colload.spice  cascoded 5 uA column current sink
* ==============================================================
* Biases from bias.spice, the sink's gate on its own line (VBNL there). Saturated from COL = 0.47 V at ss_cold.

.subckt colload COL VBN VBNC VSS

XMcasc  COL   VBNC  mid   VSS   sg13_hv_nmos w=20u   l=1u   ng=4  ; 5 uA, Vdsat 0.10 V cold
XMsink  mid   VBN   VSS   VSS   sg13_hv_nmos w=12.5u l=10u  ng=5  ; 5 NMOS units, gm/Id 6: noise

.ends colload

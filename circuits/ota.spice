* ==============================================================
* ota.spice  folded-cascode OTA, PMOS input, load-compensated
* ==============================================================
* Single stage: the load capacitance sets the dominant pole.
* OUT follows INP. Supply 34 uA: tail 24 uA, two 5 uA branches.
* Biases from bias.spice: 17 NMOS units per sink, 24 PMOS units
* in the tail; VBNC and VBPC are sized for these densities.

.subckt ota INP INN OUT VBN VBNC VBP VBPC VDDA VSS

* tail
XMtail  tail  VBP   VDDA  VDDA  sg13_hv_pmos w=48u   l=4u   ng=24 ; 24 PMOS units, 24 uA

* input pair, bulk on its own well at tail
XMinp   folda INP   tail  tail  sg13_hv_pmos w=120u  l=0.6u ng=12 ; 12 uA, gm/Id 14 at ss_hot: GBW
XMinn   foldb INN   tail  tail  sg13_hv_pmos w=120u  l=0.6u ng=12 ; 72 um2: 1/f and offset

* folding sinks
XMsa    folda VBN   VSS   VSS   sg13_hv_nmos w=42.5u l=10u  ng=17 ; 17 NMOS units, 17 uA
XMsb    foldb VBN   VSS   VSS   sg13_hv_nmos w=42.5u l=10u  ng=17 ; gm/Id 5: noise, offset

* NMOS cascodes
XMca    mirr  VBNC  folda VSS   sg13_hv_nmos w=20u   l=1u   ng=4  ; 5 uA, folding pole
XMcb    OUT   VBNC  foldb VSS   sg13_hv_nmos w=20u   l=1u   ng=4  ; same density as colload

* PMOS cascodes
XMpa    mirr  VBPC  loada VDDA  sg13_hv_pmos w=10u   l=1u   ng=2  ; 5 uA
XMpb    OUT   VBPC  loadb VDDA  sg13_hv_pmos w=10u   l=1u   ng=2

* mirror load, low-voltage cascode
XMla    loada mirr  VDDA  VDDA  sg13_hv_pmos w=4u    l=2u   ng=1  ; gm/Id 4.6: noise
XMlb    loadb mirr  VDDA  VDDA  sg13_hv_pmos w=4u    l=2u   ng=1  ; short L: mirror pole

.ends ota

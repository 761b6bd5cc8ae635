* ==============================================================
* ls_down.spice  cross-coupled level shifter, VDDA latch to 1.2 V
* ==============================================================
* INP, INN: the comparator's 0/VDDA outputs. OUT = VDDD when INP is high.
* Both inputs at 0 (comparator reset): both pull-downs off, the latch keeps
* the last decision and draws no current. It is a full inverter pair: a
* PMOS-only pair would leave the low node floating in reset, and at ff_hot
* the lv PMOS leakage lifts it. The state is undefined until the first
* decision after power-up.
.subckt ls_down INP INN OUT VDDD VSS
* pull-downs, gates at VDDA
XMDA  node_a   INP      VSS   VSS   sg13_hv_nmos  w=1.0u   l=0.6u    $ VGS = VDDA against lv PMOS at VDDD
XMDB  node_b   INN      VSS   VSS   sg13_hv_nmos  w=1.0u   l=0.6u
* latch on VDDD, lv
XMLA  node_a   node_b   VDDD  VDDD  sg13_lv_pmos  w=0.30u  l=0.13u
XMLB  node_b   node_a   VDDD  VDDD  sg13_lv_pmos  w=0.30u  l=0.13u
XMKA  node_a   node_b   VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u   $ keepers, minimum
XMKB  node_b   node_a   VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u
* wiring of the latch nodes, an estimate for the cell as it would be drawn: the bare nodes (about
* 0.5 fF of lv gates and drains) flip in tens of ps, and in that flip ngspice lost its timestep
* (ratio bench, sf_cold, seed 4, "timestep too small" at the first decision of a row)
XWA   node_a   VSS      cparasitic  c=2f
XWB   node_b   VSS      cparasitic  c=2f
* output inverter, 5 fF logic input
XMOP  OUT      node_a   VDDD  VDDD  sg13_lv_pmos  w=0.60u  l=0.13u
XMON  OUT      node_a   VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u
.ends ls_down

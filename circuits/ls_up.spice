* ==============================================================
* ls_up.spice  cross-coupled level shifter, 1.2 V to VDDA
* ==============================================================
* IN 0/VDDD from an sg13_lv inverter; OUT follows IN, OUTB is its
* complement, both 0/VDDA, each sized for 100 fF.
* The complement of IN is made here by an sg13_lv inverter on VDDD.
* Contention is worst at sf_cold: hv NMOS at VGS = 1.08 V gives about
* 39 uA/um against a PMOS with VGS = -3.6 V; the PMOS are narrow and long
* so each pull-down wins by about 5x.
.subckt ls_up IN OUT OUTB VDDD VDDA VSS
* input complement, lv on VDDD
XMIP  in_bar   IN       VDDD  VDDD  sg13_lv_pmos  w=0.60u  l=0.13u
XMIN  in_bar   IN       VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u
* pull-downs, gates at VDDD only
XMDA  node_a   IN       VSS   VSS   sg13_hv_nmos  w=4.0u   l=0.45u   ng=2  $ about 150 uA at sf_cold
XMDB  node_b   in_bar   VSS   VSS   sg13_hv_nmos  w=4.0u   l=0.45u   ng=2
* cross-coupled loads, weak
XMLA  node_a   node_b   VDDA  VDDA  sg13_hv_pmos  w=0.50u  l=2.0u         $ about 30 uA at 3.6 V, sf_cold
XMLB  node_b   node_a   VDDA  VDDA  sg13_hv_pmos  w=0.50u  l=2.0u
* output inverters, 100 fF each
XMOP  OUT      node_a   VDDA  VDDA  sg13_hv_pmos  w=2.0u   l=0.6u    $ about 2 ns edges
XMON  OUT      node_a   VSS   VSS   sg13_hv_nmos  w=1.0u   l=0.6u
XMBP  OUTB     node_b   VDDA  VDDA  sg13_hv_pmos  w=2.0u   l=0.6u
XMBN  OUTB     node_b   VSS   VSS   sg13_hv_nmos  w=1.0u   l=0.6u
.ends ls_up

* ==============================================================
* comparator.spice  StrongARM range comparator, hv devices
* ==============================================================
* CLK_H = 0: reset, latch and drain nodes at VDDA, OUTP = OUTN = 0, no
* static current. CLK_H rising: decide; OUTP = VDDA and OUTN = 0 when
* INP > INN, held while CLK_H is high.
* The tail is weak on purpose: the pair stays near weak inversion, so
* little gate charge moves at the clock edge (kickback on the 1 pF
* inputs), and its integration gain divides the latch offset. A tail of
* 4u/0.6u decides in 1 ns but kicks both inputs by about 40 mV.
.subckt comparator INP INN CLK_H OUTP OUTN VDDA VSS
* tail switch
XM0   tail      CLK_H    VSS      VSS   sg13_hv_nmos  w=0.5u   l=8.0u         $ weak, 15-25 ns decision
* input pair
XM1   drain_p   INP      tail     VSS   sg13_hv_nmos  w=10u    l=2.0u   ng=2  $ 20 um2: 2.2 mV sigma for the pair
XM2   drain_n   INN      tail     VSS   sg13_hv_nmos  w=10u    l=2.0u   ng=2
* regenerative latch
XM3   latch_p   latch_n  drain_p  VSS   sg13_hv_nmos  w=4.0u   l=1.0u         $ 3.5 mV each, divided by pair gain
XM4   latch_n   latch_p  drain_n  VSS   sg13_hv_nmos  w=4.0u   l=1.0u
XM5   latch_p   latch_n  VDDA     VDDA  sg13_hv_pmos  w=2.0u   l=1.0u
XM6   latch_n   latch_p  VDDA     VDDA  sg13_hv_pmos  w=2.0u   l=1.0u
* reset switches to VDDA
XM7   latch_p   CLK_H    VDDA     VDDA  sg13_hv_pmos  w=1.0u   l=0.6u
XM8   latch_n   CLK_H    VDDA     VDDA  sg13_hv_pmos  w=1.0u   l=0.6u
XM9   drain_p   CLK_H    VDDA     VDDA  sg13_hv_pmos  w=1.0u   l=0.6u
XM10  drain_n   CLK_H    VDDA     VDDA  sg13_hv_pmos  w=1.0u   l=0.6u
* output inverters, 0 in reset
XM11  OUTP      latch_p  VDDA     VDDA  sg13_hv_pmos  w=1.0u   l=0.6u
XM12  OUTP      latch_p  VSS      VSS   sg13_hv_nmos  w=0.5u   l=0.6u
XM13  OUTN      latch_n  VDDA     VDDA  sg13_hv_pmos  w=1.0u   l=0.6u
XM14  OUTN      latch_n  VSS      VSS   sg13_hv_nmos  w=0.5u   l=0.6u
.ends comparator

* ==============================================================
* ctrl_driver.spice  edge shifters and drivers of the column controls
* ==============================================================
* The controls common to all columns of a side, from the sequencer's cells (0 / VDDD) to 0 / VDDA
* lines along the array's edge: CDS reset (RST_H, high while CDSRSTN_L is low), comparator clock
* (CLK_H) and injection (INJ_H, and its complement INJ_HB). Each line is TopMetal2 4 um wide,
* 11.52 mm long (42 ohm) and carries every column's gates and wire:
*   RST_H   reset switch 5 fF a column     6.4 pF    edges 8 ns at the last column (12 ns ss_hot)
*   CLK_H   comparator 52 fF a column      51.6 pF   8.5 ns (11 ns)
*   INJ_H   injection switch 1.1 fF        2.7 pF    31 ns (48 ns): the shifter's own output
*   INJ_HB  injection ground 0.6 fF        2.2 pF    25 ns (39 ns): the same
* (10 to 90 %, the line lumped at its far end). One stage after each shifter, two on CLK_H: a stage
* more cost the column benches about a tenth of their run time, but a softer clock line let the
* comparator's regeneration kick its own clock, and one mismatch sample of the decide bench lost its
* timestep in the down-shifter's flip (docs/design-notes.md 2.19). PMOS 2.5 times NMOS.

.subckt ctrl_driver CDSRSTN_L CCLK_L INJ_L RST_H CLK_H INJ_H INJ_HB VDDD VDDA VSS

* ---- shifters, 1.2 V to VDDA ----
XLSCDS  CDSRSTN_L CDSH  CDSHB  VDDD VDDA VSS   ls_up
XLSCLK  CCLK_L    CLKS  CLKSB  VDDD VDDA VSS   ls_up
XLSINJ  INJ_L     INJ_H INJ_HB VDDD VDDA VSS   ls_up

* ---- one stage a line ----
XMrp    RST_H  CDSH  VDDA  VDDA  sg13_hv_pmos w=20u  l=0.6u ng=4    ; 6.4 pF; CDSH low while CDSRSTN_L is
XMrn    RST_H  CDSH  VSS   VSS   sg13_hv_nmos w=8u   l=0.6u ng=2    ; low
XMc1p   C1     CLKS  VDDA  VDDA  sg13_hv_pmos w=50u  l=0.6u ng=10   ; CLK_H: two stages
XMc1n   C1     CLKS  VSS   VSS   sg13_hv_nmos w=20u  l=0.6u ng=4
XMcp    CLK_H  C1    VDDA  VDDA  sg13_hv_pmos w=250u l=0.6u ng=50   ; 51.6 pF
XMcn    CLK_H  C1    VSS   VSS   sg13_hv_nmos w=100u l=0.6u ng=20
* INJ_H and INJ_HB: the shifter's own outputs (2.7 and 2.2 pF)

.ends ctrl_driver

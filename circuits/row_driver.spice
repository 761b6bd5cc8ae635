* ==============================================================
* row_driver.spice  pixel-row driver: RST boosted, TX and RS 0 / VDDA
* ==============================================================
* One driver a pixel row, at the array's side, for the 1920 pixels on each row line. From the
* sequencer's cells (0 / VDDD): RST = VBOOST while PIXRSTN_L is low (the pixel's reset, boost of at
* least 1.24 V above VDDA), TX and RS follow TX_L and RS_L at 0 / VDDA. Row lines are Metal3 0.5 um
* wide inside the 6 um pixels, 11.52 mm long (2.37 kOhm), with one pixel's gate and about 1.5 fF of
* wire a pixel:
*   RS    row select 6.1 fF a pixel     14.6 pF   edges about 80 ns at the last pixel (86 ns ss_hot)
*   TX    transfer 1.1 fF               5.0 pF    about 25 ns (27 ns)
*   RST   reset 0.55 fF                 3.9 pF    about 18 ns (19 ns), on VBOOST
* (10 to 90 %, the line lumped at its far end): the line's own resistance sets most of each edge.
* RST's shifter and driver run on VBOOST: their PMOS see up to VBOOST (4.9 V at VDDA 3.6 V) across
* their gates, beyond the kit's 3.3 V, as the pixel's reset gate itself does (architecture, Levels).

.subckt row_driver PIXRSTN_L TX_L RS_L RST TX RS VBOOST VDDD VDDA VSS

* ---- shifters: RST's to VBOOST, TX's and RS's to VDDA ----
XLSRST  PIXRSTN_L PRH   PRHB   VDDD VBOOST VSS  ls_up
XLSTX   TX_L      TXS   TXSB   VDDD VDDA   VSS  ls_up
XLSRS   RS_L      RSS   RSSB   VDDD VDDA   VSS  ls_up

* ---- one stage a line ----
XMrp    RST   PRH   VBOOST VBOOST sg13_hv_pmos w=20u  l=0.6u ng=4    ; 3.9 pF; PRH low while PIXRSTN_L
XMrn    RST   PRH   VSS    VSS    sg13_hv_nmos w=8u   l=0.6u ng=2    ; is low
XMtp    TX    TXSB  VDDA   VDDA   sg13_hv_pmos w=20u  l=0.6u ng=4    ; 5.0 pF
XMtn    TX    TXSB  VSS    VSS    sg13_hv_nmos w=8u   l=0.6u ng=2
XMsp    RS    RSSB  VDDA   VDDA   sg13_hv_pmos w=20u  l=0.6u ng=4    ; 14.6 pF
XMsn    RS    RSSB  VSS    VSS    sg13_hv_nmos w=8u   l=0.6u ng=2

.ends row_driver

* ==================================================================
* edge.spice  shared lines: the edge's blocks and each column's share
* ==================================================================
* What the row shares reaches a bench column as its share of each line: the driver's and the line's
* resistance times the columns (or pixels) that the bench column stands for, with the capacitance
* that one column (pixel) adds. A share makes every column do what this one does. Its resistors are
* bench elements and noiseless (noisy=0): they stand for charge and settling, and the noise bench
* takes each shared element's noise on its whole line instead (edge_lines, benches/noise.sp).
*   edge_bias, edge_controls, edge_row   the edge's blocks as built (bias with VREF's bench buffer,
*       its impedance scaled to the column count; ctrl_driver; row_driver) and the drivers' part of
*       each share: one of each a bench
*   share_bias, share_controls, share_row   the lines' part of each share and one column's wire:
*       one of each a bench column
*   edge_lines   the edge's blocks on their whole lines (960 columns, 1920 pixels): the noise bench
* A bench of two columns, each standing for half the row, sets edge_columns=480 and row_pixels=960
* after this file and gives each column its own shares. Figures: docs/design-notes.md 2.19.

* ---- columns and pixels a bench column stands for ----
.param edge_columns=960 row_pixels=1920

* ---- bias lines: master 1/gm at ss_hot (the slowest), TopMetal2 line, wire a column ----
* Line: 960 x 12 um = 11.52 mm of TopMetal2 at 14.5 mOhm/sq (the high corner of the kit's
* libs.tech/magic/ihp-sg13g2-extract.tech), 20 um wide for VBN, 4 um for the others.
* Wire: TopMetal2 over TopMetal1 along the whole slice, 13 aF/um2 and 45 aF/um a side (the same file).
.param rd_vbn=61    rl_vbn=8.35  cw_vbn=4.2f
.param rd_vbnl=458  rl_vbnl=41.8 cw_vbnl=1.7f
.param rd_vbnc=2173 rl_vbnc=41.8 cw_vbnc=1.7f
.param rd_vbp=266   rl_vbp=41.8  cw_vbp=1.7f
.param rd_vbpc=5627 rl_vbpc=41.8 cw_vbpc=1.7f

* ---- reference line: the bench buffer (its impedance scaled inside), TopMetal2 20 um ----
* 1/gm 83 ohm: 2.0 MHz on the whole line (960 x 1.0 pF and the line's 8.35 ohm)
.param ref_rout=83 ref_fp2=50meg ref_density=5n
.param rl_vref=8.35 cw_vref=4.2f

* ---- column controls: each driver's equivalent resistance at ss_hot (its 10-90 % edge over 2.2 C,
* less the line), TopMetal2 4 um ----
.param rd_rsth=822 rd_clkh=55 rd_injh=8072 rd_injhb=8078 rl_ctrl=41.8 cw_ctrl=1.7f

* ---- pixel-row lines: driver at ss_hot, Metal3 0.5 um in the 6 um pixel, 103 mOhm/sq, 11.52 mm ----
.param rd_rst=475 rd_tx=580 rd_rs=494 rl_row=2370 cw_row=1.5f

* ---- the whole line's load a column (pixel) adds: its own gates at tt (edge_lines only) ----
.param cg_vbn=2.891p cg_vbnl=0.387p cg_vbnc=0.081p cg_vbp=0.683p cg_vbpc=0.031p
.param cg_vref=1.0p cg_rsth=5.0f cg_clkh=52f cg_injh=1.06f cg_injhb=0.6f
.param cg_rst=0.55f cg_tx=1.12f cg_rs=6.1f

* ==================================================================
* The edge's blocks as built, each with its drivers' part of the shares. A core bench takes
* edge_bias and edge_controls; the row driver serves the pixel.
.subckt edge_bias IREF VREF_SRC VDDAE VSS VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN
XBIAS   IREF VBN_E VBNL_E VBNC_E VBP_E VBPC_E VDDAE VSS  bias
XVREF   VREF_SRC VREF_LN VSS  vref_buffer rout={ref_rout} fp2={ref_fp2} scale={edge_columns}
+       density={ref_density}
RDVBN   VBN_E    VBN_LN    {rd_vbn * edge_columns}   noisy=0
RDVBNL  VBNL_E   VBNL_LN   {rd_vbnl * edge_columns}  noisy=0
RDVBNC  VBNC_E   VBNC_LN   {rd_vbnc * edge_columns}  noisy=0
RDVBP   VBP_E    VBP_LN    {rd_vbp * edge_columns}   noisy=0
RDVBPC  VBPC_E   VBPC_LN   {rd_vbpc * edge_columns}  noisy=0
.ends edge_bias

.subckt edge_controls CDSRSTN_L CCLK_L INJ_L VDDAE VDDDE VSS RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN
XCTRL   CDSRSTN_L CCLK_L INJ_L RST_H_E CLK_H_E INJ_H_E INJ_HB_E VDDDE VDDAE VSS ctrl_driver
RDRSTH  RST_H_E  RST_H_LN  {rd_rsth * edge_columns}  noisy=0
RDCLKH  CLK_H_E  CLK_H_LN  {rd_clkh * edge_columns}  noisy=0
RDINJH  INJ_H_E  INJ_H_LN  {rd_injh * edge_columns}  noisy=0
RDINJHB INJ_HB_E INJ_HB_LN {rd_injhb * edge_columns} noisy=0
.ends edge_controls

.subckt edge_row PIXRSTN_L TX_L RS_L VDDAE VDDDE VBOOST VSS RST_LN TX_LN RS_LN
XROW    PIXRSTN_L TX_L RS_L RST_E TX_E RS_E VBOOST VDDDE VDDAE VSS  row_driver
RDRST   RST_E    RST_LN    {rd_rst * row_pixels}     noisy=0
RDTX    TX_E     TX_LN     {rd_tx * row_pixels}      noisy=0
RDRS    RS_E     RS_LN     {rd_rs * row_pixels}      noisy=0
.ends edge_row

* ==================================================================
* The lines' part of each share and one column's (pixel's) wire on each line: one a bench column.
.subckt share_bias VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBN VBNL VBNC VBP VBPC VREF VSS
RLVBN   VBN_LN    VBN     {rl_vbn * edge_columns}   noisy=0
RLVBNL  VBNL_LN   VBNL    {rl_vbnl * edge_columns}  noisy=0
RLVBNC  VBNC_LN   VBNC    {rl_vbnc * edge_columns}  noisy=0
RLVBP   VBP_LN    VBP     {rl_vbp * edge_columns}   noisy=0
RLVBPC  VBPC_LN   VBPC    {rl_vbpc * edge_columns}  noisy=0
RLVREF  VREF_LN   VREF    {rl_vref * edge_columns}  noisy=0
XWVBN   VBN     VSS cparasitic c={cw_vbn}
XWVBNL  VBNL    VSS cparasitic c={cw_vbnl}
XWVBNC  VBNC    VSS cparasitic c={cw_vbnc}
XWVBP   VBP     VSS cparasitic c={cw_vbp}
XWVBPC  VBPC    VSS cparasitic c={cw_vbpc}
XWVREF  VREF    VSS cparasitic c={cw_vref}
.ends share_bias

.subckt share_controls RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_H CLK_H INJ_H INJ_HB VSS
RLRSTH  RST_H_LN  RST_H   {rl_ctrl * edge_columns}  noisy=0
RLCLKH  CLK_H_LN  CLK_H   {rl_ctrl * edge_columns}  noisy=0
RLINJH  INJ_H_LN  INJ_H   {rl_ctrl * edge_columns}  noisy=0
RLINJHB INJ_HB_LN INJ_HB  {rl_ctrl * edge_columns}  noisy=0
XWRSTH  RST_H   VSS cparasitic c={cw_ctrl}
XWCLKH  CLK_H   VSS cparasitic c={cw_ctrl}
XWINJH  INJ_H   VSS cparasitic c={cw_ctrl}
XWINJHB INJ_HB  VSS cparasitic c={cw_ctrl}
.ends share_controls

.subckt share_row RST_LN TX_LN RS_LN RST TX RS VSS
RLRST   RST_LN    RST     {rl_row * row_pixels}     noisy=0
RLTX    TX_LN     TX      {rl_row * row_pixels}     noisy=0
RLRS    RS_LN     RS      {rl_row * row_pixels}     noisy=0
XWRST   RST     VSS cparasitic c={cw_row}
XWTX    TX      VSS cparasitic c={cw_row}
XWRS    RS      VSS cparasitic c={cw_row}
.ends share_row

* ==================================================================
* The edge's blocks on their whole lines, every element with its own noise: a line's metal (noisy)
* into the whole line's capacitance at its far end, the last column (960 columns' or 1920 pixels'
* gates, wire and, on VREF, each column's decoupling). Supplies, references and logic levels come in
* as ports; the far ends go out.
.subckt edge_lines IREF VREF_SRC CDSRSTN_L CCLK_L INJ_L PIXRSTN_L TX_L RS_L VDDA VDDD VBOOST VSS
+                  VBN VBNL VBNC VBP VBPC VREF RST_H CLK_H INJ_H INJ_HB RST TX RS
XBIAS   IREF VBN_E VBNL_E VBNC_E VBP_E VBPC_E VDDA VSS                       bias
XCTRL   CDSRSTN_L CCLK_L INJ_L RST_H_E CLK_H_E INJ_H_E INJ_HB_E VDDD VDDA VSS ctrl_driver
XROW    PIXRSTN_L TX_L RS_L RST_E TX_E RS_E VBOOST VDDD VDDA VSS           row_driver
XVREF   VREF_SRC VREF_E VSS  vref_buffer rout={ref_rout} fp2={ref_fp2} scale=1
+       density={ref_density}
RLVBN   VBN_E    VBN     {rl_vbn}
RLVBNL  VBNL_E   VBNL    {rl_vbnl}
RLVBNC  VBNC_E   VBNC    {rl_vbnc}
RLVBP   VBP_E    VBP     {rl_vbp}
RLVBPC  VBPC_E   VBPC    {rl_vbpc}
RLVREF  VREF_E   VREF    {rl_vref}
RLRSTH  RST_H_E  RST_H   {rl_ctrl}
RLCLKH  CLK_H_E  CLK_H   {rl_ctrl}
RLINJH  INJ_H_E  INJ_H   {rl_ctrl}
RLINJHB INJ_HB_E INJ_HB  {rl_ctrl}
RLRST   RST_E    RST     {rl_row}
RLTX    TX_E     TX      {rl_row}
RLRS    RS_E     RS      {rl_row}
CVBN    VBN      VSS     {960 * (cg_vbn + cw_vbn)}
CVBNL   VBNL     VSS     {960 * (cg_vbnl + cw_vbnl)}
CVBNC   VBNC     VSS     {960 * (cg_vbnc + cw_vbnc)}
CVBP    VBP      VSS     {960 * (cg_vbp + cw_vbp)}
CVBPC   VBPC     VSS     {960 * (cg_vbpc + cw_vbpc)}
CVREF   VREF     VSS     {960 * (cg_vref + cw_vref)}
CRSTH   RST_H    VSS     {960 * (cg_rsth + cw_ctrl)}
CCLKH   CLK_H    VSS     {960 * (cg_clkh + cw_ctrl)}
CINJH   INJ_H    VSS     {960 * (cg_injh + cw_ctrl)}
CINJHB  INJ_HB   VSS     {960 * (cg_injhb + cw_ctrl)}
CRST    RST      VSS     {1920 * (cg_rst + cw_row)}
CTX     TX       VSS     {1920 * (cg_tx + cw_row)}
CRS     RS       VSS     {1920 * (cg_rs + cw_row)}
.ends edge_lines

* ==================================================================
* model_core.sp  core closed loop at each gain: gain, offset, clip, trip
* ==================================================================
* Run by melcor.model (command bench model), which puts the corner's header and the netlist of the
* listed cells (the core as its extraction) before this deck. The core with its switch lines driven
* from logic waveforms at the row timing (rtl/seq.sv: CDS reset opens at clock 16, G1 opens at 39, G8
* closes at 40): the CDS reset and the comparator clock through the edge's control drivers, G1 and G8
* through the column's own shifters; the comparator through ls_down. COL comes from a source through
* 40 kOhm (the pixel's output resistance at 5 uA, 39 to 40 kOhm for FD 2.3 to 3.1 V at tt,
* docs/design-notes.md 2.14) onto the column line's 2 pF; bias, VREF and the controls come as the
* column's shares of the edge's lines (benches/lib/edge.spice, the column's 0.3 pF on VREF), VTH
* through its bench line; OUT carries the ADC's 1 pF (cap_cmim) and 40 fF of wire.
* Column steps (COL falling from col0) are held and OUT is read 10 ns before each stair's end:
*   0 .. 13.9 us, gain 8: G1 opens at 3.9, G8 closes at 4.0; stairs 0 (1 us), 25, 50, 75, 100 and
*     125 mV, 1.5 us each (at 0.6 us OUT still moved 0.36 mV in 50 ns, 0.5 % of a stair), then
*     250 mV (OUT overdriven high, 0.6 us) and -150 mV (low, read at 13.78 us, before G8 opens at
*     13.8 and G1 closes at 13.9) for the clip levels;
*   14.0 .. 24.1 us, gain 1: CDS reset 14.0 to 15.6; stairs 0 (1 us), 0.2, 0.4, 0.6, 0.8, 1.0 V,
*     1.5 us each (at 0.6 us COL, 80 ns behind its 40 kOhm, still moved and gain1 read 0.0009 low);
*   24.1 .. 38.1 us, trip: the step ramps from 40 to 85 mV over 13.5 us while the comparator
*     clock (100 ns high) rises every 300 ns from 24.65 us; OUT is read 2 ns before each rise and
*     CMP 90 ns after it. OUT moves 0.33 mV between decisions.

.param col0=1.75 rcol=40k
.include benches/lib/drivers.spice

* ---- supplies, references, the edge's blocks and this column's shares (as the testbed) ----
.param vboost={vdd + 1.3}
.include benches/lib/supplies.spice
.include benches/lib/edge.spice
XEBIAS  IREF VREF_SRC VDDAE 0 VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN  edge_bias
XECTRL  CDSRSTN_L CCLK_L 0 VDDAE VDDDE 0 RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN  edge_controls
XSBIAS  VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBN VBNL VBNC VBP VBPC VREF 0  share_bias
XSCTRL  RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_H CLK_H INJ_H INJ_HB 0  share_controls
* the column's own decoupling of VREF (circuits/column.spice)
XCVREF  VREF    0 cap_cmim w=11u l=18u
XCVREFM    0 VREF 0 0 sg13_hv_nmos w=66u l=2.5u ng=6

* ---- column: source, follower impedance, line ----
VCOL    COL_SRC 0 pwl(0 {col0}  4.99u {col0}
+   5u {col0-0.025}  6.49u {col0-0.025}  6.5u {col0-0.05}  7.99u {col0-0.05}
+   8u {col0-0.075}  9.49u {col0-0.075}  9.5u {col0-0.1}  10.99u {col0-0.1}
+   11u {col0-0.125}  12.49u {col0-0.125}  12.5u {col0-0.25}  13.09u {col0-0.25}
+   13.1u {col0+0.15}  13.99u {col0+0.15}  14u {col0}  16.59u {col0}
+   16.6u {col0-0.2}  18.09u {col0-0.2}  18.1u {col0-0.4}  19.59u {col0-0.4}
+   19.6u {col0-0.6}  21.09u {col0-0.6}  21.1u {col0-0.8}  22.59u {col0-0.8}
+   22.6u {col0-1.0}  24.09u {col0-1.0}  24.1u {col0-0.04}  24.5u {col0-0.04}
+   38.0u {col0-0.085}  38.1u {col0-0.085})
RCOL    COL_SRC COL {rcol}
XWCOL   COL 0 cparasitic c=2p

* ---- logic lines at the row timing, 1 ns edges ----
VCDSRN  CDSRN_S 0 pwl(0 0  1.6u 0  1.601u {vddd}  14u {vddd}  14.001u 0  15.6u 0  15.601u {vddd})
VG1N    G1N_S   0 pwl(0 0  3.9u 0  3.901u {vddd}  13.9u {vddd}  13.901u 0)
VG8     G8_S    0 pwl(0 0  4.0u 0  4.001u {vddd}  13.8u {vddd}  13.801u 0)
VCCLK   CCLK_S  0 pulse(0 {vddd} 24.65u 1n 1n 99n 300n)
XBCDS   CDSRN_S CDSRSTN_L VDDL 0 lv_buffer
XBG1    G1N_S   G1N_L     VDDL 0 lv_buffer
XBG8    G8_S    G8_L      VDDL 0 lv_buffer
XBCLK   CCLK_S  CCLK_L    VDDL 0 lv_buffer
XLSG1   G1N_L     G1_HB     G1_H   VDDD VDDA 0 ls_up
XLSG8   G8_L      G8_H      G8_HB  VDDD VDDA 0 ls_up

* ---- the core, its down-shifter and loads ----
XCORE   COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN VBN VBNC VBP VBPC VDDA 0 core
XLSDOWN CMPP CMPN CMP VDDD 0 ls_down
XWOUT   OUT 0 cparasitic c=40f
XCADC   OUT 0 cap_cmim w=25.75u l=25.75u

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(col) v(out) v(vref) v(vth) v(cmp)
tran 5n 38.1u 0 10n
wrdata core.txt v(col) v(out) v(vref) v(vth) v(cmp)
.endc
.end

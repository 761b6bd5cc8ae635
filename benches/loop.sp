* ==================================================================
* loop.sp  CDS amplifier loop gain at unity, gain 1 and gain 8
* ==================================================================
* Run by melcor.loop (signoff command bench, cell core), which includes the corner's header and
* core_loop: the core as signoff gives it, its extraction (every device as drawn, the wiring
* capacitance of every net and between nets: VG, F7, OUT, the folding nodes and the rest) or with
* --schematic its schematic, with the gates on VG (the input pair's VG half) moved to a port VGO.
* Not extracted: wire resistance inside the core, and the neighbours (pixel, column load, injection,
* the edge), which are schematics with the column line's 2 pF and the 40 fF wire to the ADC.
* The amplifier keeps its real neighbours: the capacitor array, the ADC's 1 pF, the comparator's
* input, the pixel and load on COL. The loop is broken between VG and the input pair's gates;
* Middlebrook's voltage and current injections give T = (Tv Ti - 1) / (Tv + Ti + 2). With the CDS
* reset open, bench-only holds (1e12 H: a short at DC, open in band) keep VG and FD at their
* operating points, which are printed and bounded.

.param vboost={vdd + 1.3}
.include circuits/bias.spice
.include circuits/colload.spice
.include circuits/pixel.spice
.include circuits/inject.spice
.include circuits/ls_up.spice
.include circuits/ctrl_driver.spice
.include circuits/row_driver.spice
.include benches/lib/drivers.spice

* ---- supplies, references, the edge's blocks and this column's shares (as the testbed) ----
* VREF is the column's share of the reference line: in a flat image every column's loop moves the
* line alike. The row driver holds RS on, TX and RST off; the CDS reset (VCDSL, low: closed) is the
* edge's, G1 and G8 are the column's own shifter outputs, held.
.include benches/lib/supplies.spice
.include benches/lib/edge.spice
VCDSL   CDSRSTN_L 0 0
XEBIAS  IREF VREF_SRC VDDAE 0 VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN  edge_bias
XECTRL  CDSRSTN_L 0 0 VDDAE VDDDE 0 RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN  edge_controls
XSBIAS  VBN_LN VBNL_LN VBNC_LN VBP_LN VBPC_LN VREF_LN VBN VBNL VBNC VBP VBPC VREF 0  share_bias
XSCTRL  RST_H_LN CLK_H_LN INJ_H_LN INJ_HB_LN RST_H CLK_H INJ_H INJ_HB 0  share_controls
XEROW   VDDL 0 VDDL VDDAE VDDDE VBOOST 0 RST_LN TX_LN RS_LN  edge_row
XSROW   RST_LN TX_LN RS_LN RST TX RS 0  share_row
XCVREF     VREF 0 cap_cmim w=11u l=18u
XCVREFM    0 VREF 0 0 sg13_hv_nmos w=66u l=2.5u ng=6
VG1H       G1_H  0 {vdd}
VG1HB      G1_HB 0 0
VG8H       G8_H  0 0
VVINJ      VINJ 0 0

* ---- the amplifier and its neighbours ----
XCOLLOAD   COL VBNL VBNC 0                             colload
XPIXEL     VDDA 0 RST TX RS PD FD COL                  pixel
XINJECT    FD VINJ INJ_H INJ_HB VDDA 0                 inject
XCORE      COL OUT VREF VTH RST_H G1_H G1_HB G8_H CLK_H CMPP CMPN
+          VBN VBNC VBP VBPC VDDA 0 VG VGO             core_loop
XWCOL      COL 0 cparasitic c=2p
XWOUT      OUT 0 cparasitic c=40f
XWFD       FD  0 cparasitic c=0.5f
XCADC      OUT 0 cap_cmim w=25.75u l=25.75u
CPD        PD  0 0.01f
RPD        PD  0 1e15

* ---- loop break and bench-only holds ----
VBREAK     VGO VG dc 0 ac 0
IBREAK     0 VGO dc 0 ac 0
LHOLDVG    VG  OUT  1e12
LHOLDFD    FD  VDDA 1e12

.csparam vdda_v={vdd}
.csparam vddd_v={vddd}
.control
set num_threads=1
let worst = 180
let config = 0
while config < 3
  if config = 0
    alter vcdsl dc = 0
  end
  if config = 1
    alter vcdsl dc = vddd_v
  end
  if config = 2
    alter vg1h dc = 0
    alter vg1hb dc = vdda_v
    alter vg8h dc = vdda_v
  end
  op
  let vg_off = (v(vg) - v(vref)) * 1000
  let fd_level = v(fd)
  echo "config $&config: VG - VREF $&vg_off mV, FD $&fd_level V"
  if abs(vg_off) > 10
    echo "config $&config: VG is off its operating point"
    let worst = -1
  end

  alter vbreak acmag = 1
  alter ibreak acmag = 0
  ac dec 40 1k 2g
  let tv = -v(vg) / v(vgo)
  set vplot = $curplot
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 40 1k 2g
  let ti = i(vbreak) / (1 - i(vbreak))
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tphase = 180 / pi * cph(t)
  meas ac f_unity when tmag = 1 fall = 1
  meas ac phase_unity find tphase at = f_unity
  let pm = 180 + phase_unity
  let a0 = db(tmag[0])
  echo "config $&config: loop gain $&a0 dB at 1 kHz, unity at $&f_unity Hz, margin $&pm deg"
  if pm < worst
    let worst = pm
  end
  let config = config + 1
end
echo "pm_deg = $&worst"
.endc
.end

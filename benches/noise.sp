* ==================================================================
* noise.sp  high-gain noise estimate from .noise per phase
* ==================================================================
* An estimate, on the extracted core: ngspice has no periodic noise analysis and its devices are silent
* in transient. Two .noise runs, each in a static switch state, give every source's density:
*   gain-8 phase (G1 open, G8 closed): OUT;
*   reset phase (CDS reset and G1 closed, pixel out of reset, RS on): the charge frozen on VG when
*   the CDS reset opens, over Cin, which is the reset sample's error referred to the pixel:
*   (VG - COL) + (VG - OUT) / 8 + 7 (VG - F7) / 8 + (Cp / Cin) VG, with Cf1 = Cin / 8, Cf7 = 7 Cin / 8.
* Cp is the capacitance on VG whose charge those three terms leave out: the VG half of the input pair
* (gate to source and bulk, both the tail; gate to drain, a folding node), the reset switch's junction
* and overlap, and VG's wiring to every net but COL, OUT and F7. A capacitor C_k holds C_k (VG - V_k),
* so only the part of VG's swing that its far node does not follow counts: the tail, the mean of the
* pair's two gates, follows a differential VG halfway, so the 145 fF of gate and wiring to it count half,
* while VSS, VDDA, VREF and the switch lines stay still and count whole ("CMOS Low-Power Analog Circuit
* Design", Enz and Vittoz, 1.2.3.1: the gate's charge set by its voltages to the local substrate, here
* the tail's well; 1.2.2.1, eq. 2: kT/C).
* The bench measures Cp / Cin first, at every corner, as a capacitive divider at the reset phase's
* operating point: CDS reset open (VG floats; LHOLDVG keeps its DC, so the operating point is the reset
* phase's), G1 closed, COL, OUT and F7 driven together by VCP through 1 F, VREF and the supplies still.
* No charge enters VG, so the probe's charge is zero with every other node where the circuit puts it:
*   Cp / Cin = -((VG - COL) + (VG - OUT) / 8 + 7 (VG - F7) / 8) / VG,   at 100 kHz (flat 1 kHz to 1 MHz).
* VG follows to 0.95, so those terms are small and an error of their nominal weights (wiring across
* Cin and Cf, strays across Cf1) enters 17 times weaker than Cp does. Two charge balances that cannot
* give it: on a VG that the loop holds still (COL driven), where VG moves 27,000 times less than OUT; and
* through VREF, which takes the tail along (0.033 at tt: the lower bound). With OUT held, the pair's
* differential current flows into OUT, and the folding node under VG moves against it (-0.97 VG at tt),
* so the gate-drain overlap and wiring (9.5 fF) count twice: the figure is about 0.009 above that of a
* VG moved by the OTA's own sources at low frequency, which leave that node still on average, and
* matches them near the loop's bandwidth, where the output current charges the load. At tt it reads
* 0.1154; the operating point's capacitances with the divider's node swings (tail 0.499 VG) give 0.1155,
* and 0.107 with that folding node still (the tt run of `signoff sim signoff/melcor.toml noise --corner
* tt --samples 0` with those swings and the pair's @-capacitances printed, 2026-12-23).
* alterparam hands the figure to BPROBE; reset restores the circuit for the two noise runs. Only VG,
* F7, COL and OUT are named, so the schematic core runs it alike; tests/test_noise.py runs the block on
* ideal circuits with known answers (tests/cases/cp_divider_*.sp).
* melcor.noise weights the two over the 4.4 us from the reset sample to the strobe, from the 30 Hz
* frame rate up, adds the ADC's kT/C, and refers the sum by the high gain measured here (COL to OUT).
* It gives each source to the random part (the column's own) or the row part (the shared elements:
* the edge's blocks on their whole lines, IREF, the supplies) and prints both and the total.
* Bench-only holds keep VG and FD at their operating points, which are printed and must lie within
* 10 mV. They are inductors of 1e12 H: noiseless, a short at DC whatever the junction leakage, and
* open from the frame rate up.

.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/edge.spice

* ---- supplies and references, with their noise ----
* VDDA and VDDD carry 50 nV/rtHz each, white (a design input of the row-noise budget), behind the
* transient testbed's supply network (0.5 ohm and 1 nF, benches/lib/supplies.spice), and feed the
* column and the edge alike; IREF carries its shot noise. VTH and the holds are bench elements.
.param vboost={vdd + 1.3}
VVDDA   VDDA_SRC 0 {vdd}
XVDDAN  VDDA_SRC VDDA_N 0 noise_v density=50n
RVDDA   VDDA_N VDDA 0.5 noisy=0
CVDDA   VDDA 0 1n
VVDDD   VDDD_SRC 0 {vddd}
XVDDDN  VDDD_SRC VDDD_N 0 noise_v density=50n
RVDDD   VDDD_N VDDD 0.5 noisy=0
CVDDD   VDDD 0 1n
VVBOOST VBOOST 0 {vboost}
VREFL   VREF_SRC 0 1.2
VVTH    VTH 0 1.27
IIREF   VDDA IREF 1u
RIREF   VDDA IREF 100meg noisy=0
XIREFN  VDDA IREF 0 noise_i density=0.566p
VVINJ   VINJ_SRC 0 0 ac 1
RVINJ   VINJ_SRC VINJ 1k noisy=0

* ---- static logic lines (reset phase; injection off, as in imaging) ----
VTXL    TX_L 0 0
VRSL    RS_L 0 {vddd}
VPRL    PIXRSTN_L 0 {vddd}
VCDSL   CDSRSTN_L 0 0
VG1NL   G1N_L 0 0
VG8L    G8_L 0 0
VCLKL   CCLK_L 0 0
VINJL   INJ_L 0 0

* ---- the shared lines: the edge's blocks on their whole lines ----
* Every shared element's noise is taken on its whole line (960 columns' or 1920 pixels' load,
* benches/lib/edge.spice), and the line's far end drives this column's port through a noiseless
* unity VCVS: the line's noise reaches the column as it is, and the column's own noise sees the line
* as the stiff node that 960 columns' capacitance makes of it (a share's resistor, right for charge,
* would give the column's own noise a line N times too soft).
XLINES  IREF VREF_SRC CDSRSTN_L CCLK_L INJ_L PIXRSTN_L TX_L RS_L VDDA VDDD VBOOST 0
+       LVBN LVBNL LVBNC LVBP LVBPC LVREF LRSTH LCLKH LINJH LINJHB LRST LTX LRS
+       edge_lines
EVBN    VBN    0 LVBN   0 1
EVBNL   VBNL   0 LVBNL  0 1
EVBNC   VBNC   0 LVBNC  0 1
EVBP    VBP    0 LVBP   0 1
EVBPC   VBPC   0 LVBPC  0 1
EVREF   VREF   0 LVREF  0 1
ERSTH   RST_H  0 LRSTH  0 1
ECLKH   CLK_H  0 LCLKH  0 1
EINJH   INJ_H  0 LINJH  0 1
EINJHB  INJ_HB 0 LINJHB 0 1
ERST    RST    0 LRST   0 1
ETX     TX     0 LTX    0 1
ERS     RS     0 LRS    0 1

XCOL    VDDA VDDD 0 VREF VTH VINJ VBN VBNL VBNC VBP VBPC PD RST TX RS RST_H CLK_H INJ_H INJ_HB
+       G1N_L G8_L OUT CMP COL FD column
XCADC   OUT 0 cap_cmim w=25.75u l=25.75u
CPD     PD 0 0.01f
RPD     PD 0 1e15 noisy=0

* ---- bench-only holds and the reset-sample probe ----
LHOLDVG xcol.xcore.vg OUT  1e12
LHOLDFD FD      VDDA 1e12
* the Cp divider: COL, OUT and F7 on VCP through 1 F while Cp is measured, 1e-30 F (nothing) otherwise
VCP     CPDRV 0 0 ac 0
CCPCOL  COL            CPDRV 1e-30
CCPOUT  OUT            CPDRV 1e-30
CCPF7   xcol.xcore.f7  CPDRV 1e-30
* Cp / Cin: set by the .control block from the divider, before the noise runs
.param cp_over_cin=0
BPROBE  YR 0 v = (2 + {cp_over_cin}) * v(xcol.xcore.vg) - v(OUT) / 8 - 7 * v(xcol.xcore.f7) / 8 - v(COL)

.csparam vddd_v={vddd}
.control
set num_threads=1
set filetype=ascii

* ---- Cp / Cin: the divider at the reset phase's operating point, CDS reset open ----
alter vcdsl dc = vddd_v
alter ccpcol = 1
alter ccpout = 1
alter ccpf7 = 1
alter vcp acmag = 1
alter vvinj acmag = 0
ac lin 1 100k 100k
let vg_cp = v(xcol.xcore.vg)
let cp_rel = -(2 * vg_cp - v(out) / 8 - 7 * v(xcol.xcore.f7) / 8 - v(col)) / vg_cp
let cpc = real(cp_rel)
let cpc_imag = imag(cp_rel)
let vg_follow = real(vg_cp)
echo "Cp divider at 100 kHz: VG follows $&vg_follow, Cp/Cin imaginary part $&cpc_imag"
echo "cp_over_cin = $&cpc"
if cpc < 0.001
  set cp_bad
end
if cpc > 1
  set cp_bad
end
alterparam cp_over_cin = $&cpc
reset

* ---- gain-8 phase: high gain and the strobe's spectra ----
alter vcdsl dc = vddd_v
alter vg1nl dc = vddd_v
alter vg8l dc = vddd_v
op
let vg_off = (v(xcol.xcore.vg) - v(vref)) * 1000
let fd_off = (v(fd) - v(vdda)) * 1000
echo "gain-8 phase: VG - VREF $&vg_off mV, FD - VDDA $&fd_off mV"
set held
if $?cp_bad
  echo "Cp/Cin from the divider lies outside 0.001 to 1: no spectra written"
  unset held
end
if abs(vg_off) > 10
  unset held
end
if abs(fd_off) > 10
  unset held
end
ac dec 10 100 1k
let gain = mag(v(out) / v(col))
let high_gain = gain[0]

echo "high_gain = $&high_gain"
if $?held
  echo "$&high_gain" > high_gain.txt
end
noise v(out) vvinj dec 20 1 1g 1
* the spectra: the plot before the integrated noise that .noise leaves current
setplot previous
if $?held
  write noise_gain8.raw
end

* ---- reset phase ----
alter vcdsl dc = 0
alter vg1nl dc = 0
alter vg8l dc = 0
op
let vg_off = (v(xcol.xcore.vg) - v(vref)) * 1000
let fd_off = (v(fd) - v(vdda)) * 1000
echo "reset phase: VG - VREF $&vg_off mV, FD - VDDA $&fd_off mV"
if abs(vg_off) > 10
  unset held
end
if abs(fd_off) > 10
  unset held
end
noise v(yr) vvinj dec 20 1 1g 1
setplot previous
if $?held
  write noise_reset.raw
else
  echo "an operating point lies off its hold: no spectra written"
end
.endc
.end

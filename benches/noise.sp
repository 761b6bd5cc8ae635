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
* Bench-only holds keep VG and FD at their operating points, which are printed and must lie within
* 10 mV. They are inductors of 1e12 H: noiseless, a short at DC whatever the junction leakage, and
* open from the frame rate up.

.include circuits/column.spice

* ---- supplies and references ----
VVDDA   VDDA 0 {vdd}
VVDDD   VDDD 0 {vddd}
* VREF: the column's share of the line of 1920 columns, as in the transient benches, without the
* share's noise: the 960 ohm stands for the shared 0.5 ohm buffer's load, not for a resistor of the
* column, and the buffer's own noise is the reference's, outside the column
VVREF   VREF_SRC 0 1.2
RVREF   VREF_SRC VREF 960 noisy=0
CVREF   VREF 0 2p
VVTH    VTH_SRC 0 1.27
RVTH    VTH_SRC VTH 10k
CVTH    VTH 0 1p
IIREF   VDDA IREF 1u
RIREF   VDDA IREF 100meg
VVINJ   VINJ_SRC 0 0 ac 1
RVINJ   VINJ_SRC VINJ 1k

* ---- static logic lines (reset phase) ----
VTXL    TX_L 0 0
VRSL    RS_L 0 {vddd}
VCDSL   CDSRSTN_L 0 0
VG1NL   G1N_L 0 0
VG8L    G8_L 0 0
VCLKL   CCLK_L 0 0
VINJL   INJ_L 0 {vddd}
VRST    RST 0 0

XCOL    VDDA VDDD 0 IREF VREF VTH VINJ PD RST TX_L RS_L CDSRSTN_L G1N_L G8_L CCLK_L INJ_L
+       OUT CMP COL FD TX column
XCADC   OUT 0 cap_cmim w=25.75u l=25.75u
CPD     PD 0 0.01f
RPD     PD 0 1e15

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

* ==================================================================
* noise.sp  high-gain noise estimate from .noise per phase
* ==================================================================
* An estimate, on the extracted core: ngspice has no periodic noise analysis and its devices are silent
* in transient. Two .noise runs, each in a static switch state, give every source's density:
*   gain-8 phase (G1 open, G8 closed): OUT;
*   reset phase (CDS reset and G1 closed, pixel out of reset, RS on): the charge frozen on VG when
*   the CDS reset opens, over Cin, which is the reset sample's error referred to the pixel:
*   (VG - COL) + (VG - OUT) / 8 + 7 (VG - F7) / 8 + (Cp / Cin) VG, with Cf1 = Cin / 8, Cf7 = 7 Cin / 8.
* Cp / Cin is 0.093, the tt figure of an independent estimate from the operating point. A charge
* balance on VG in .ac does not give it: 0.15 fF of stray coupling across Cf1 outweighs Cp there,
* and driving VREF bootstraps the input pair's gates. Cp per corner stays open (signoff/pending).
* melcor.noise weights the two over the 4.4 us from the reset sample to the strobe, from the 30 Hz
* frame rate up, adds the ADC's kT/C, and refers the sum by the high gain measured here (COL to OUT).
* Bench-only holds keep VG and FD at their operating points, which are printed and must lie within
* 10 mV. They are inductors of 1e12 H: noiseless, a short at DC whatever the junction leakage, and
* open from the frame rate up.

.include circuits/column.spice

* ---- supplies and references ----
VVDDA   VDDA 0 {vdd}
VVDDD   VDDD 0 {vddd}
VVREF   VREF_SRC 0 1.2
RVREF   VREF_SRC VREF 50
CVREF   VREF 0 100p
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
.param cp_over_cin=0.093
BPROBE  YR 0 v = (2 + {cp_over_cin}) * v(xcol.xcore.vg) - v(OUT) / 8 - 7 * v(xcol.xcore.f7) / 8 - v(COL)

.csparam vddd_v={vddd}
.control
set num_threads=1
set filetype=ascii

* ---- gain-8 phase: high gain, Cp and the strobe's spectra ----
alter vcdsl dc = vddd_v
alter vg1nl dc = vddd_v
alter vg8l dc = vddd_v
op
let vg_off = (v(xcol.xcore.vg) - v(vref)) * 1000
let fd_off = (v(fd) - v(vdda)) * 1000
echo "gain-8 phase: VG - VREF $&vg_off mV, FD - VDDA $&fd_off mV"
set held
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
setplot noise1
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
setplot noise3
if $?held
  write noise_reset.raw
else
  echo "an operating point lies off its hold: no spectra written"
end
.endc
.end

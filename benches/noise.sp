* ==================================================================
* noise.sp  high-gain noise estimate from .noise per phase
* ==================================================================
* An estimate, from the schematic: ngspice has no periodic noise analysis and its devices are silent
* in transient. Two .noise runs, each in a static switch state, give every source's density:
*   reset phase (CDS reset and G1 closed, pixel out of reset, RS on): the charge frozen on VG, read
*   pixel-referred as kvg v(VG) - v(COL) with kvg = (Cin + Cp) / Cin;
*   gain-8 phase (G1 open, G8 closed): OUT.
* melcor.noise weights them over the 4.4 us from the reset sample to the strobe, from the 30 Hz frame
* rate up, adds the ADC's kT/C, and refers the sum by the high gain measured here (.ac, COL to OUT).
* Bench-only holds keep VG and FD at their operating points, which are printed and must lie within
* 10 mV. They are inductors of 1e12 H: noiseless, a short at DC whatever the junction leakage, and
* open from the frame rate up.

* Cp on VG is estimated at about 0.11 pF (the OTA pair's gates about 90 fF, the 15 fF wire load, the
* reset switch); kvg is rounded up to 1.15, which weights the reset sample slightly high.
.param kvg=1.15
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
LHOLDVG xcol.vg OUT  1e12
LHOLDFD FD      VDDA 1e12
BPROBE  YR 0 v = {kvg} * v(xcol.vg) - v(COL)

.csparam vddd_v={vddd}
.control
set num_threads=1
set filetype=ascii

* ---- reset phase ----
op
let vg_off = (v(xcol.vg) - v(vref)) * 1000
let fd_off = (v(fd) - v(vdda)) * 1000
echo "reset phase: VG - VREF $&vg_off mV, FD - VDDA $&fd_off mV"
set held
if abs(vg_off) > 10
  unset held
end
if abs(fd_off) > 10
  unset held
end
noise v(yr) vvinj dec 20 1 1g 1
setplot noise1
if $?held
  write noise_reset.raw
end

* ---- gain-8 phase ----
alter vcdsl dc = vddd_v
alter vg1nl dc = vddd_v
alter vg8l dc = vddd_v
op
let vg_off = (v(xcol.vg) - v(vref)) * 1000
let fd_off = (v(fd) - v(vdda)) * 1000
echo "gain-8 phase: VG - VREF $&vg_off mV, FD - VDDA $&fd_off mV"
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
setplot noise3
if $?held
  write noise_gain8.raw
else
  echo "an operating point lies off its hold: no spectra written"
end
.endc
.end

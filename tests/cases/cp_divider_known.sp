* cp_divider_known.sp  known answer for the noise bench's Cp divider
* VG with Cin 1 pF to COL, Cf1 125 fF to OUT, Cf7 875 fF to F7 (nominal weights), 60 fF to ground and
* 80 fF to a tail that follows VG halfway (ETAIL): Cp = 60 fF + 80 fF (1 - 1/2) = 100 fF, Cp / Cin = 0.1.
* The bench's names: VCDSL, VVINJ, VCP and the 1 F holds CCPCOL, CCPOUT, CCPF7 on COL, OUT and F7.
* test_noise.py puts the bench's Cp block in place of the marker line and runs ngspice on it.
VCDSL   CDSRSTN_L 0 0
VVINJ   VINJ 0 0 ac 1
RVINJ   VINJ 0 1k
VCP     CPDRV 0 0 ac 0
CCPCOL  col            CPDRV 1e-30
CCPOUT  out            CPDRV 1e-30
CCPF7   xcol.xcore.f7  CPDRV 1e-30
CIN     xcol.xcore.vg  col            1p
CF1     xcol.xcore.vg  out            125f
CF7     xcol.xcore.vg  xcol.xcore.f7  875f
CPG     xcol.xcore.vg  0              60f
CPT     xcol.xcore.vg  tail           80f
ETAIL   tail 0 xcol.xcore.vg 0 0.5
* DC paths only: 1 TOhm on VG (the bench's hold), 1 GOhm on the others
RVG     xcol.xcore.vg  0  1e12
RCOL    col            0  1e9
ROUT    out            0  1e9
RF7     xcol.xcore.f7  0  1e9
.param cp_over_cin=0
BCHECK  check 0 v = {cp_over_cin}
RCHECK  check 0 1
.csparam vddd_v=1.2
.control
set num_threads=1
* ---- the bench's Cp block ----
op
echo "probe parameter after reset = $&v(check)"
if $?cp_bad
  echo "cp_bad set"
end
.endc
.end

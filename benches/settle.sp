* ==================================================================
* settle.sp  high-gain settling with the clock held after the strobe
* ==================================================================
* Figures come from the extracted core. Row 1 runs at forced gain 8 near the top of its range (90 mV of
* level; qgain 5.8 fF, as in the lit benches, gives 0.95 to 1.12 V of column step a volt, so OUT swings
* 0.68 (ss_hot) to 0.80 V (ff_hot), swing_V of the clean-clone CI run of commit 1a694ee, of the 0.9 V
* that the gain-8 range reaches at its 111.9 mV top); the bench
* clock stops after the clock-60 edge and holds for 8 us with RS on and G8 closed. The settling error
* compares OUT at the clock-40 edge + 2 us with OUT at the end, as a share of the high-gain output.
* At 125 C the floating diffusion's junction leakage moves COL during the hold, and the amplifier
* follows it eightfold; that drift of the input is taken out of the end value (8 times the COL move
* from the 2 us point to the end), so the figure is the amplifier's own settling. drift_pct is the
* error without that correction.
* The reference line: flip_charge_fC is the charge that the column returns to VREF from G1 opening to
* 300 ns after G8 closes (positive into the line), vref_kick_mV the largest move of VREF in that
* window, and vref_residue_uV VREF just before the strobe less VREF just before the flip.

.param trow=6.4u nclk=124 vboost={vdd + 1.3} qgain=5.8f
.param level=0.090
.include circuits/column.spice
.include benches/lib/drivers.spice
.include benches/lib/testbed.spice

VQSET   QSET  0 pwl(0 0  {trow+0.1u} 0  {trow+0.11u} {level})
VTM     TM    0 pwl(0 0  {trow+0.1u} 0  {trow+0.11u} {vddd})
VFG8    FG8   0 pwl(0 0  {trow+0.1u} 0  {trow+0.11u} {vddd})
VFG1    FG1   0 0
VINJEN  INJEN 0 0
VVINJ   VINJ_SET 0 0

.option method=gear reltol=1e-3
.csparam vddd_v={vddd}
.control
set num_threads=1
save v(out) v(vref) v(exp) v(col) i(vvref)
tran 10n 20.4u 0 20n

let t2 = 6.4u + 4.0u + 2.0u
meas tran out_2us find v(out) at=$&t2
meas tran out_end find v(out) at=20.4u
meas tran col_2us find v(col) at=$&t2
meas tran col_end find v(col) at=20.4u
meas tran vref_end find v(vref) at=20.4u
meas tran flag find v(exp) at=20.4u
let tpre = 6.4u + 3.85u
let tpost = 6.4u + 4.3u
let tstrobe = t2 - 10n
meas tran vref_pre find v(vref) at=$&tpre
meas tran vref_strobe find v(vref) at=$&tstrobe
meas tran vref_hi max v(vref) from=$&tpre to=$&tpost
meas tran vref_lo min v(vref) from=$&tpre to=$&tpost
meas tran q_source integ i(vvref) from=$&tpre to=$&tpost
let flip_charge = q_source * 1e15
let kick = (vref_hi - vref_pre) * 1000
if (vref_pre - vref_lo) * 1000 > kick
  let kick = (vref_lo - vref_pre) * 1000
end
let residue = (vref_strobe - vref_pre) * 1e6
let swing = out_end - vref_end
let drift_pct = abs(out_2us - out_end) / swing * 100
let settled = out_end + 8 * (col_end - col_2us)
let err_pct = abs(out_2us - settled) / swing * 100
if flag < vddd_v / 2
  echo "the row came out at gain 1"
  let err_pct = 100
end
echo "swing_V = $&swing"
echo "drift_pct = $&drift_pct"
echo "err_pct = $&err_pct"
echo "flip_charge_fC = $&flip_charge"
echo "vref_kick_mV = $&kick"
echo "vref_residue_uV = $&residue"
.endc
.end

# MELCOR design notes

Each design failure met while building the column, with its cause and its fix. Figures in section 1
come from block check decks (one block, its loads as bench models) that were run on the schematic
during design and are not part of the project; figures in section 2 name their bench and corner.

## 1 Blocks

### 1.1 Pixel

| failure | cause | fix |
|---|---|---|
| FD pumped above VDDA after reset at sf_cold | a 1.16 V boost of RST leaves a soft reset that cannot pull FD back after the RST edge couples it up | boost of at least 1.24 V, checked with FD starting above and below VDDA; the benches use VDDA + 1.3 V |
| Column dark level VDDA - 1.53 V in the first cut | a 0.4 um reset device fed 0.2 V of feedthrough to FD, and a 0.6/1.0 follower | reset device 0.3 um, follower 0.6/0.6: dark level VDDA - 1.37 to 1.44 V |
| 0.38 % FS follower nonlinearity at ss_hot with a 1.2/2.0 follower | body effect over a longer, wider device at lower overdrive | short follower (0.6/0.6): 0.19 % |
| Row select took 0.11 % FS of nonlinearity at ss_cold | less reset feedthrough lowered the dark level and with it the row select's overdrive at a gate of VDDA | row select widened from 20 to 30 um |
| Incomplete transfer at the top of the range with a floating-capacitor photodiode stand-in | a 3 fF PD with no pinning recovers slowly through the transfer gate's subthreshold tail | bench photodiode modelled as pinned: the charge leaves only through TX and the PD keeps a trace of capacitance (see 2.2) |

### 1.2 Bias, OTA and column load

| failure | cause | fix |
|---|---|---|
| .op fell into a false state (OUT at 3.6 V, bias at 2.5 uA) at ss_cold and ff_cold with a 1 TOhm DC hold in the OTA check decks | gmin stepping cannot resolve the loop through a 1 TOhm hold | the column's small-signal benches hold VG and FD through 1e12 H inductors, a short at DC (see 2.3) |
| A low-pass in the reference diode's loop rang with a high-impedance IREF source | an RC inside the diode loop makes it a two-pole loop | the 2 MOhm / 2 pF low-pass sits outside the loop, on VBN only |
| Column load saturated only from 0.51 V at ss_cold | cascode too narrow for 5 uA at -40 C | cascode 20u/1u, NMOS unit 2.5u/10u, VBNC diode 1u/13u: saturated from 0.47 V |
| OTA thermal noise at gain 8, referred to the pixel, 55 uV at tt and 65 uV at ss_hot against a 50 uV line of the budget | at beta = 0.057 the sinks' noise (gm/Id about 5, fixed by the column load's 0.5 V headroom through the shared VBN) is not reduced by more OTA current | not fixed: the high-gain noise row has margin (see the noise bench); a larger OUT load or a separate VBN for the OTA would lower it |
| inject_ratio 0.506 % at sf_cold on the extracted core (2.11) | the OTA's folding nodes kick VBN at a gain-8 row's end through the sinks' drawn gate-to-drain coupling, and VBN also set the column load's current | the column load's gate on a line of its own, VBNL, with the same low-pass from the reference diode: 0.227 % (2.11). The bias block gains the port VBNL beside the architecture's list; the column load's port is still called VBN |
| noise_hg at ff_hot 215.3 uV with VBNL (clean-clone CI run, commit 2ec99b1) against 207.0 uV with the column load back on VBN (the CI noise deck rerun by hand, 2026-12-23); the bias part 90.0 against 67.1 uV; the 200 uV stretch was missed before too | VBN's and VBNL's low-pass resistors and the reference diode now reach the column load and the OTA's sinks apart, and their noise adds as two sources, not one seen through both paths | not fixed; the 300 uV row holds with 85 uV of margin. The same rerun with VBNL's resistor at 1 MOhm reads 224.0 uV, at 10 kOhm 210.3 uV, and with VBNL's capacitor at 8 pF 203.3 uV: 8 pF costs 5,300 um2 of MIM a column (four times VBN's), not taken |

### 1.3 Comparator and level shifters

| failure | cause | fix |
|---|---|---|
| -27 mV offset against a stiff INP | a strong tail (4u/0.6u) drove the pair into strong inversion at the clock edge and kicked both inputs by about -40 mV | weak tail (0.5u/8u): decides in 15 to 25 ns, at most -6 mV against a stiff INP |
| Offset exaggerated in the first check deck | the run started from an operating point in which the floating tail had leaked up to 2 V | the check measures the second decision of a two-row sequence |
| ls_down low node floating with both inputs at 0, 50 nA at ff_hot | a PMOS-only cross-coupled pair leaves the low side undriven; lv PMOS leakage lifts it | full lv inverter-pair latch with minimum NMOS keepers |
| Both ls_down pull-downs on in comparator reset | latch outputs reset to VDDA | output inverters after the latch: outputs reset to 0 |

### 1.4 Core layout

layout/core.py draws ota, caparray and comparator as one cell, core: the 4 x 4 capacitor array
in a ring of 20 dummies (Cf1 on the exact centroid of Cf7), a channel of Metal3 tracks, and a stack
of device rows (input pair A B B A, sinks as a 9 + 8 cross quad, comparator pair A B B A).

| failure | cause | fix |
|---|---|---|
| First DRC run: NW.e1, M1.d, M2.c1, V1.c1, V1.b, M3.d, M4.d, LU.a | well edges 0.5 um from the tie strips; a 0.084 um2 drain pad on the 0.3 um reset switch; source bars ending 0.08 um past their end vias; two gate vias 0.01 um apart on one-finger gates; lone via pads and one-point tracks under the least area; PMOS rows more than 20 um from a well tie | wells 1.0 um past the ties, taller drain pads, source bars 0.15 um past the end strips, gate vias at least 0.45 um apart, 0.39 um pads on Metal3 to Metal5, tracks at least 0.6 um long, a third tie strip in the VDDA well |
| Extracted core: 13.8 mV step on OUT when the CDS reset opened (0.8 mV on the schematic) | the VG bars of the reset switch and the input pair ran 30 um across the channel beside the RST_H and OUT bars: 4.0 fF RST_H-VG, 4.1 fF OUT-VG | VG's track beside the stack (its bars 2 um long); VG crosses the channel on its own wire |
| OUT-VG 1.66 fF against 1.12 fF a Cf7 unit: 0.4 fF across Cf1 that no other unit has (budget 0.3 fF) | top-plate bridges cover a unit's rim on every side that faces another unit, so the central Cf1 had more plate edge over its own bottom plate than edge units; and the reset switch's VG and OUT bars ran 0.41 um apart | a TopMetal1 stub on every side that faces the ring, so each unit has four; a VSS bar between the reset switch's VG and OUT bars: OUT-VG 1.36 fF against 1.23 fF a Cf7 unit |
| VG coupled 0.07 fF to each comparator track (0.4 fF in all, a 1.3 fC kick at 3.3 V) | VG crossed the channel on Metal4, straight over the Metal3 tracks | VG crosses on Metal5 over a Metal4 VSS plate; under the dummy ring it runs on Metal4 between VSS lines under the dummies' plates: 0.012 fF a comparator net |
| LU.b: part of the comparator pair's third row lay 20.5 um from the nearest substrate tie (a check of every part of N+Activ outside NWell; the kit's deck, which signoff runs, tests whole Activ polygons and passed it) | the comparator's NMOS group (pair A B B A, M3, M4) spanned 41 um between two tie rows | a VSS tie row between the pair and M3: every part of N+Activ within 13.5 um of a tie (both distances from KLayout on build/gds/core.gds, N+Activ outside NWell less the ties grown by the distance, a script outside the project, 2026-12-25), the core 196.1 x 201.8 um (39,577 um2; `signoff run signoff/core.toml`, 2026-12-25: DRC 0, LVS match) |

Figures of the run `signoff run signoff/core.toml` of 2026-12-23 (layout as committed): area
38,632 um2 (194.5 x 198.6 um); extracted wiring capacitance 790 fF in all, of which VG 61 fF
(21 fF to VSS, 10.3 fF to COL and 8.6 fF to F7, both across their own units' plate edges, 1.4 fF to
OUT), each folding node 40 fF (14 fF of it to VBN along the sinks' 94 um rows), OUT 65 fF, F7 74 fF;
core_settle err_pct 0.00081 % (tt), 0.00068 % (ss_cold), 0.0011 % (ss_hot), 0.0019 % (ff_hot)
against 0.1 %, 9.1 CPU-s a corner (the tt deck of that run, rerun alone with ngspice). The layout is
a first cut: the stack is one device a row, so most of its 95 um width is empty beside the short rows.
With the shields of the table below, `signoff run signoff/core.toml --only drc,lvs,pex` (2026-12-23)
passes DRC and LVS at 39,263 um2 (196.1 x 200.2 um); melcor.loop reads VG 61.2 fF, F7 74.6 fF,
OUT 67.0 fF and the folding nodes 40.3 and 39.3 fF of wiring capacitance from that extraction. The
core_settle figures above are of the layout before the shields; with them, `signoff sim
signoff/core.toml core_settle --corner C -j 1` (2026-12-23) reads 0.00095 % (tt), 0.00082 % (ss_cold),
0.0012 % (ss_hot) and 0.0020 % (ff_hot), 10 to 12 CPU-s a corner with the extraction; core.toml has
not been run in full since.

| failure | cause | fix |
|---|---|---|
| Column ratio bench with the extracted core at tt: gain ratio 7.906 against 7.988 on the schematic core (limit 7.88); the gain-1 slope is 1.0097 against 1.0000, the gain-8 slope 7.983 against 7.989 (both runs from the same sources, a scratch configuration that lists core); 7.952 (gain-1 slope 1.0042) with the layout of 2026-12-23 before the fix | the comparator's latch_n track ran beside VBN's track (1.19 fF). Its fall at each decision kicked VBN by -0.7 mV (VBNC -1.3 mV, VBPC +2.7 mV) in the rows that decide "below the threshold" only; VBN sets the column load's current, so COL rose 0.5 mV and was still 0.2 mV high at the gain-1 sample (clock 39), while VG, F7, G1_H and G1_HB matched the schematic run at every instant. The latch resets at clock 38 and VBN recovers by the strobe, so the gain-8 slope was untouched. The core alone has no column load on VBN, so core_settle could not see it (pin order, labels, F7, VG and the G1 gate were as in the schematic) | a VSS shield track between the comparator's tracks and the bias tracks (VBN-latch_n 0.003 fF): ratio 7.9839 at tt, gain-1 slope 1.0005 against 1.0002 on the schematic (table in 2.11) |
| Column bench with the extracted core at tt: err_pct_fs 100 (a 25.6 mV step came out at gain 1; the threshold is 70 mV) | the comparator's tracks ran drain_p, drain_n, latch_p, latch_n side by side over the stack's height: latch_p took 14.4 fF from drain_n and latch_n 0.3 fF from drain_p, and latch_p carried 50 fF against latch_n's 41 fF, an offset of 35 to 45 mV in the latch (OUT 34 mV under VTH tripped high, 46 mV under tripped low). core_settle forces gain 8 and never asks the comparator | the tracks mirror each other between two VSS shield tracks, in the order latch_p, drain_p, ctail, drain_n, latch_n (latch_p 51.7 fF, latch_n 50.6 fF; latch_p-drain_p 15.4 fF, latch_n-drain_n 14.5 fF), and a VSS tie row between M4 and M12: column 0.0175 % FS at tt. The trip point on the extracted core (decide bench) is not run yet |

## 2 Column and benches

### 2.1 Sequencer in d_cosim

| failure | cause | fix |
|---|---|---|
| No sequencer output moved in the first cosimulation | d_cosim lists a vector's bits MSB first, so the clock reached the cmp input | rtl/seq_cosim.sv maps din[6] to clk and dout[9] to pix_rst_n, in the order of the instance line |
| Every phase one clock early | the input bridge's band between in_low and in_high gives an unknown; Verilog takes 0 to x to 1 as two rising edges | one threshold (in_low = in_high = VDDD/2) in benches/lib/testbed.spice |

### 2.2 Photodiode model

| failure | cause | fix |
|---|---|---|
| 154 mV column step in the first dark row at tt, decaying over the next rows | the 2 fF PD stand-in started at 0 V and kept drawing charge from FD through TX (lag) | PD keeps 0.01 fF |
| No transfer at a 30 mV level with the 0.01 fF PD | the transfer gate's channel couples its 3.3 V edge onto the nearly bare PD node, which rose above FD and kept the charge | PD held at a pinning level just under the gate's channel (vhigh - 1.1 V) through 10 kOhm while TX is below 0.9 vhigh; the charge flows only while TX is above 0.95 vhigh (a 1 MOhm hold was too slow for the 1 ns edge) |

### 2.3 Small-signal holds

| failure | cause | fix |
|---|---|---|
| FD 14 mV below VDDA in the noise bench at tt with a 1 TOhm hold | junction and gate-induced leakage of the reset device (pA) flows through the hold | holds are 1e12 H inductors: noiseless, a short at DC, open above 1 Hz |

### 2.4 Bias recovery

| failure | cause | fix |
|---|---|---|
| Settle bench at tt: OUT drifted 9 mV in the 8 us after the flip (1.3 % of the high-gain output) | the column load's sink gates kick VBN when the row select opens at the row end, and VBN's 2 MOhm / 2 pF low-pass took 4 us to recover, so COL crept by 1.2 mV through the next row | VBN low-pass resistor cut to 100 kOhm (0.2 us): 0.0008 % at tt (settle bench, tt) |

### 2.5 Decision bench

| failure | cause | fix |
|---|---|---|
| The first decide bench (alterparam, reset, a new tran a step) lost the sequencer after the first step | d_cosim cannot restart its Icarus simulation after `reset` (input counts 7/0) | the bisection runs inside one transient: a bench integrator moves the pixel level after each row's strobe by a halving step whose sign is the exponent flag (warm-up and six rows in place of twelve rows) |
| `make decide-corners` on 2026-12-23 (commit 0c21e7b) read -7.88 mV at ss_cold and -11.17 mV at ss_hot, and 30 seeds at ss_hot -12.02 to -10.30 mV (mean +- 3 sigma) with every seed's final level the same, 95.20 mV | the bisection works in the bench's level (QSET), which qgain 3.8 fF turned into only 0.62 (ss_hot) to 0.73 (ff_hot) V of column step a volt, so its reach of 70 +- 25.2 mV of level ended at 59 to 66 mV at the pixel: at ss_cold and ss_hot every row chose gain 8, the level ran to the top of the reach, and the figure was the reach, not the trip; the bench's claim that a trip beyond the reach reads outside the limit held only at a step of 1 V a volt | qgain 5.8 fF, as in the lit benches (0.95 to 1.12 V a volt), and a first step of 17.5 mV (reach 70 +- 33.9 mV of level, at least 70 +- 28 mV at the pixel at every corner; the final level within 1.09 mV of the trip), still five bisection rows: -6.17 (tt), -5.37 (ss_cold), -6.45 (ss_hot), -6.88 (sf_cold), -10.08 (ff_hot) mV, every final level inside the reach (`make decide-corners`, 2026-12-23); the worst nominal corner is now ff_hot |

### 2.6 Settling at 125 C

| failure | cause | fix |
|---|---|---|
| Settle bench 0.17 % (ss_hot) and 0.18 % (ff_hot) against 0.1 %, first full run | FD's junction leakage lowers COL by 0.15 mV over the 8 us hold at ss_hot and OUT follows it eightfold (1.2 mV); the amplifier itself had settled to 0.01 mV by the 2 us point (the settle deck of that run, rerun outside CI at ss_hot with COL saved) | the bench takes 8 times the COL move over the hold out of its end value, so the figure is the amplifier's settling; it also prints the uncorrected drift_pct. In operation the droop up to the strobe is common to the dark row of the same gain and cancels |

### 2.7 Trip point against the dark level

| failure | cause | fix |
|---|---|---|
| The decide bench read the trip against the raw column step, while the ramp bench judges decisions against the step less the dark row's, as the ADC reads a signal: the two disagreed by the dark step (5.4 mV at tt) | the dark row's own column step (the transfer gate's charge into the bench photodiode at its pinning level, and TX feedthrough) adds to every row's step and reaches the comparator, but not the ADC's dark-subtracted reading | a dark automatic row before the bisection; the trip is read from steps less the dark step. At tt the trip error moves from -1.9 to -7.7 mV (decide bench, tt): the dark step lowers the trip, which keeps gain 8 further from clipping |

### 2.8 A buildable pixel, a pinned photodiode and the full scale

| failure | cause | fix |
|---|---|---|
| The row select, 30 um wide, could not be drawn in any pixel of 3 to 6 um | it was widened only to hide its drop at a gate of VDDA | a 6.0 um pitch stated in circuits/pixel.spice, every device inside it: reset 0.3/0.6, transfer 1.0/0.6, follower 0.5/1.2, row select 2.0/0.6 um (the strip's full width) |
| With a 2.0/0.6 row select and the 1.0/0.6 follower, the pixel alone bent 1.03 % FS at ss_hot (a pixel check deck outside the project: ideal row pulses, the real load; 0.90 % with the load cut from 5 to 3 uA) | the column's dark level, VDDA - 1.35 V, leaves the row select near its threshold at a gate of VDDA: it acts as a second follower whose drop falls as COL falls, and a lower current barely moves a device near threshold | a narrow, long follower (0.5/1.2 um, the same 0.6 um2 of gate for its 1/f noise) whose Vgs sets COL 0.25 V lower: the pixel alone bends 0.08 to 0.14 % at the five corners, and the inl bench reads 0.085 to 0.115 % FS (below); COL at full scale stays 0.6 V or more, above the load's 0.47 V. The column current stays 5 uA |
| The photodiode sank charge whenever TX was high, whatever FD's level, so incomplete transfer could not show | the model was a current source gated by TX, with its pinning level at VDDA - 1.1 V | benches/lib/drivers.spice: a charge store with its own pinning level (1.2 V), 5 fF below it, its storage capacitance vanishing at it; the row's charge arrives while RST is high, and leaves only through the pixel's transfer transistor; what it keeps shows as lag in the next row (inl.lag_mV) |
| No transfer at all for small charges after dark rows (a 50 mV level read 0) | an empty diode's bare node rode TX's rising edge above FD (overlap and channel charge into 10 aF), so the transistor never conducted | 0.3 fF of depleted silicon to the pinning layer stays at the node, and the operating point leaves 1.5 fC in the diode, which the warm-up row reads out |
| The inl, ramp and column benches never reached the full scale (0.71 to 0.83 V of column step) | their charge per level was fixed for typical FD capacitance | qgain 5.8 fF gives about 1 V of step a volt of level at ss_hot, 1.16 at ff_hot; every bench runs past 0.8 V and judges up to the first row at or past it; the inl endpoint fit spans exactly 0..0.8 V (upper end interpolated); each bench prints swing_V and fails if it falls short |
| No-clip never reached the top of the gain-8 range | the ramp's gain-8 points stopped near 55 mV | six forced-gain-8 rows in 5 % steps reach the threshold + 25 mV + the worst trip error (111.2 mV) at every corner; every gain-8 point is judged against the gain-8 line fitted over the points up to 50 mV, within 1 mV pixel-referred (8 mV at OUT) |
| Ramp at tt: one clipped point, the first ramp deck with top rows at 0.6 and 0.87 V of level: the 0.87 V row, 0.94 V of step, left the VREF + 0.9 V window (its reading was 0.02 % off) | the one row past the full scale lay 18 % past it at tt (1.16 V of step a volt at ff_hot) | the top rows step by 6.5 % from 0.74 V of level, so the first row at or past 0.8 V lies within 0.85 V at every corner |
| A second transient at VDDA 3.0 V in the ramp deck lost the sequencer | d_cosim cannot restart Icarus for a second `tran` (input counts 7/0), and `stop`/`resume` in batch mode ended the run at the stop | not fixed in the deck: the ss corners run the ramp at 3.0 V; tt, sf_cold and ff_hot at 3.0 V are run once outside CI with `--at vdd=3.0` (below) |

Lag: the dark row after a row of 0.87 V level (0.86 to 0.95 V of column step, past the full scale)
reads 5 mV (ss_cold, sf_cold) to 25 mV (tt, ss_hot) and 49 mV (ff_hot, after 1.02 V) of column step. Cause: at the top of the range FD falls
below TX's channel level (about VDDA - 1.1 V), TX runs in triode, and at its fall the transistor's
charge partition returns part of the channel charge to the diode. It is printed, not judged.

Figures (schematic, `signoff sim signoff/melcor.toml inl --corner tt,ss_cold,ss_hot -j 3 --samples 0`):

| corner | inl_pct_fs | swing_V | lag_mV |
|---|---|---|---|
| tt | 0.115 | 0.951 | 24.7 |
| ss_cold | 0.085 | 0.894 | 5.5 |
| ss_hot | 0.102 | 0.862 | 25.5 |
| ff_hot | 0.145 | 1.021 | 49.4 |
| sf_cold | 0.110 | 0.977 | 5.1 |

(ff_hot and sf_cold: the same command with `--corner ff_hot,sf_cold`.)

Ramp figures, first ramp deck (top automatic rows 0.2, 0.4, 0.6, 0.87 V of level; otherwise as
committed), `signoff sim signoff/melcor.toml ramp --corner tt,ss_cold,ss_hot -j 3 --samples 0`:

| corner | clipped | wrong_decisions | swing_V | g8_top_mV | g8_dev_mV |
|---|---|---|---|---|---|
| tt | 1 (the 0.94 V row, see above) | 0 | 0.940 | 112.1 | 0.04 |
| ss_cold | 0 | 0 | 0.893 | 115.4 | 0.05 |
| ss_hot | 0 | 0 | 0.847 | 111.2 | 0.05 |

The gain-8 points lie within 0.05 mV (pixel-referred) of the gain-8 line up to the 111.2 mV top at
VDDA 3.0 V (ss corners), against the 1 mV limit: OUT reached VREF + 0.92 V at tt without bending.

Ramp as committed (top rows 0.74, 0.79, 0.84 V of level), `signoff sim signoff/melcor.toml ramp
--corner tt --samples 0`: clipped 0, wrong_decisions 0, swing_V 0.920, g8_top_mV 112.1, g8_dev_mV
0.04; 384 s of CPU for its 22 rows. These benches were backed out for the inject bench (2.10) and
are back; the runs of the benches as now committed are in 2.10.

The decide bench's 72 mV dark step with this photodiode is answered in 2.9 (a dark warm-up row).

### 2.9 Noise probe and extracted core

| failure | cause | fix |
|---|---|---|
| The reset sample's kT/C read 20 uV where about 64 uV is due | the probe ((Cin + Cp)/Cin) VG - COL left out the charge on Cf1 and Cf7, which is the charge across the CDS reset switch when it opens | the probe is the whole charge on VG over Cin: (VG - COL) + (VG - OUT)/8 + 7 (VG - F7)/8 + (Cp/Cin) VG; VG and F7 are nets of the core. 165.3 uV at tt, caparray part 71 uV (`signoff sim signoff/melcor.toml noise --corner tt --samples 0`, 2026-12-23) |
| Cp/Cin from a charge balance on VG in .ac read 2.25 (COL driven) and 0.019 (VREF driven) | with COL driven, VG moves 27,000 times less than OUT, so 0.15 fF of stray coupling across Cf1 outweighs Cp; with VREF driven, the input pair's gates are bootstrapped by the common mode | the bench measures Cp/Cin at every corner as a capacitive divider before the noise runs: CDS reset open, COL, OUT and F7 driven together through 1 F, VG floating at the reset phase's operating point, so the probe's charge is zero and Cp/Cin = -((VG - COL) + (VG - OUT)/8 + 7 (VG - F7)/8)/VG; alterparam hands it to the probe. 0.1154 tt, 0.1065 ss_cold, 0.1008 ss_hot, 0.1206 sf_cold, 0.1272 ff_hot (116.7, 118.3, 111.9, 122.0, 116.1 fF); noise_hg 172.30, 143.64, 195.63, 152.13, 216.29 uV against 171.82, 143.42, 195.49, 151.55, 215.33 with 0.093 (`signoff sim signoff/melcor.toml noise --corner tt,ss_cold,ss_hot,sf_cold,ff_hot --samples 0 -j 2`, 2026-12-23) |
| The divider reads 0.009 above the figure with the folding nodes still (0.1154 against 0.107 at tt) | OUT is held, so the input pair's differential current flows into it and the folding node under VG swings -0.97 VG: its 9.5 fF of gate-drain overlap and wiring count twice. The OTA's own sources leave that node still on average at low frequency and swing it so near the loop's bandwidth | kept as a small upper bound; the operating point's capacitances (PSP @-vectors, extracted wiring) with the divider's node swings give its figure within 1e-4 at all five corners (copies of those runs, 2026-12-23). The schematic core reads 0.1273 at tt, its pre-layout input pair carrying 20.5 fF of gate overlap against 6.3 fF extracted (`signoff sim signoff/melcor.toml noise --corner tt --samples 0 --schematic`, 2026-12-23) |
| The ratio bench with the extracted core read 7.906 at tt against 7.988 on the schematic (gain-1 slope 1.0097 against 1.0000, gain-8 slope 7.983 against 7.989) | a decision of the comparator kicked VBN through 1.19 fF between the latch_n and VBN tracks; the column load moved COL under the gain-1 sample (section 1.4) | VSS shield tracks beside the comparator's tracks: 7.9839 at tt (2.11) |
| The decide bench read a 72 mV dark step with the pinned photodiode | its warm-up row was lit, so the bench photodiode's light current stood in the operating point and filled the diode far past full well, which the dark row then read out as lag | the warm-up row is dark, as in the other benches: dark step 3.7 mV, trip error -5.96 mV at tt (`signoff sim signoff/melcor.toml decide --corner tt --samples 0`, 2026-12-23) |

### 2.10 Pinned photodiode in the inject bench

| failure | cause | fix |
|---|---|---|
| inject read 2.6 to 5.6 % against 0.5 % at every corner with the pinned photodiode of 2.8 (clean-clone run, 2026-12-23); 3.87 % at tt with the deck at reltol 1e-4 (`signoff sim signoff/melcor.toml inject --corner tt`, 2026-12-23); the gain-1 rows' steps exceeded the gain-8 rows' at the same VINJ by 2.1, 0.9, 0.5, 0.3 and 0.2 mV | the 1.5 fC that the operating point leaves in the diode drains over several rows, not in the warm-up row, and the gain-1 rows come first; the bench has no light, so that charge stands for nothing a dark pixel holds | the photodiode's hold sets exactly the start charge qstart (the inverse of its charge law, not vpin - qstart / cpd, which is wrong below about 0.5 fC), and benches/lib/testbed.spice gives qstart = 1.5 fC unless the bench sets it after its includes; inject.sp sets 1 aC, what a dark row's transfer leaves: PD at 1.32 V after TX falls (the tt deck of this bench rerun with ngspice, v(pd) saved, 2026-12-23). The 0.3 fF floor stays, and the lit benches keep 1.5 fC, read out in their warm-up row, and print the lag a lit row leaves (inl.lag_mV) |
| inl and ramp stopped at tt with "timestep too small" at 10.02 us (row 1, the dark row after the warm-up row's transfer of the start charge) at reltol 1e-3 (`signoff sim signoff/melcor.toml inl --corner tt` and `... ramp --corner tt`, 2026-12-23) | not isolated; the same decks had completed in the earlier run of 2.8. The inl tt deck completes with reltol 1e-4 (237 CPU-s) and with reltol 1e-3 and chgtol 1e-16 (251 CPU-s), with the same figures (0.1154 % FS, lag 25.1 and 25.1 mV) | inl at ss_hot then stopped the same way at 10.03 us at reltol 1e-4 (`signoff sim signoff/melcor.toml inl --corner ss_hot`); its deck, rerun with ngspice to 13 us with chgtol 1e-16 added, passed that point. inl, ramp, column and decide run at reltol 1e-4 with chgtol 1e-16: the bench diode holds 1 to 6 fC, under ngspice's default chgtol of 10 fC. settle.sp (reltol 1e-3, not changed here) shares the photodiode; it completes at tt (below), the other corners were not run |
| The same stop, "timestep too small" at clock 36.2 of a row, in one of the 150 ratio runs of a clean-clone CI run (sf_cold, seed 4, reltol 1e-4) | the comparator resolved cleanly; the step was lost in the flip of the down-shifter's lv latch, whose bare nodes (about 0.5 fF) flip in tens of ps (the run's deck rerun with the comparator's and the down-shifter's nodes saved, 2026-12-23). The inl and ramp stops sat at the same clock | 2 fF of estimated wiring on each latch node of circuits/ls_down.spice: the same seed completes at reltol 1e-4 and 1e-3, and inl, ramp, column and decide return to reltol 1e-3 (3.3) |
| With the core's tie row of 1.4 (LU.b), one of the 155 ratio runs stopped with "timestep too small" at 10.0495 us, in the down-shifter's flip after the 100 mV row's decision (tt, seed 4; clean-clone CI run of 6e789a4, 2026-12-25) | the flip's nodes (about 2.5 fF) swing about 3 fC, under ngspice's default chgtol of 10 fC, so truncation error hardly bounds the step there, and the step across the flip collapsed (cause unrecorded, not a truncation cut). Tried on copies of the decks with ngspice: method=trap passes that seed and stops ss_cold seed 27 (10.0465 us); rshunt=1e12 passes it, 1e14 does not; itl4 100 does not help; a bench-clock breakpoint after each falling crossing passed all 155 runs, and with the nodeset below sf_cold seed 14 stopped the same way (10.0439 us, 7 ns before that crossing); chgtol 1e-15 stops seed 14 too | benches/ratio.sp at chgtol 1e-16 (0.1 fC): all 155 runs complete at the five corners, 27.3 CPU-s a run against 19.1 at the default chgtol in the breakpoint survey (`signoff sim signoff/melcor.toml ratio --corner tt,ss_cold,ss_hot,sf_cold,ff_hot -j 8`, a copy of the project, 2026-12-25) |
| In the same run, sf_cold seed 25 reached its operating point only through ngspice's transient fallback (dynamic gmin, true gmin and source stepping failed; signoff notes it); its deck with the core's extraction before the tie row converges directly | the down-shifter's latch holds its last decision and has no defined state at power-up: two solutions for Newton to choose between; both decks land on node_a low | benches/ratio.sp sets a nodeset at that state (node_a 0, node_b VDDD): the seed converges by dynamic gmin stepping (a copy of its deck run with ngspice, 2026-12-25) |
| A first `signoff sim signoff/melcor.toml decide --corner tt` started the bench's 30 mismatch samples at once beside another run | the decide bench carries the decision_mismatch row (30 samples at tt), which `signoff sim` runs unless told `--samples 0` | stopped after about 2 minutes, no figure kept; rerun with `--samples 0 -j 1` (below) |
| The noise bench on the extracted core put 96.9 uV under part_bench_uV | melcor.noise names a source's block from its instance path (xota, xcaparray, ...); the extracted core is flat, its devices xcol.xcore.x0 and on | sources under xcore that are in no leaf count as part_core_uV (96.8 uV at tt, against 98.5 uV for ota, caparray and comparator on the schematic) |
| The planted fault cf1_two_units (one Cf7 unit on OUT in caparray.spice) would no longer move the ratio | with the core extracted, the ratio bench simulates the drawn array, which the schematic patch does not change | the fault is planted in caparray.spice and in the drawn plan alike, with build = "make layout": LVS matches and the ratio bench reads 3.995 at tt (a copy of the project, `signoff sim signoff/melcor.toml ratio --corner tt --samples 0`, 2026-12-23) |

Figures of the benches as committed (schematic, `signoff sim signoff/melcor.toml BENCH --corner C`, one
bench at a time or two at once, 2026-12-23). CPU seconds are user + system of the whole command
(/usr/bin/time), which is almost all ngspice. The inl tt figure is the tt deck of that command rerun
with ngspice after the reltol change (the deck as committed).

| bench | corner | figures | options | CPU s |
|---|---|---|---|---|
| inject | tt | ratio_err_pct 0.203 (ratio_proc 8.0081, ratio_direct 7.9918); 3.87 with qstart 1.5 fC | reltol 1e-4 | 151 |
| inject | sf_cold | ratio_err_pct 0.235 | reltol 1e-4 | 173 |
| inject | ff_hot | ratio_err_pct 0.178 (ratio_proc 8.0042, ratio_direct 7.9900) | reltol 1e-4 | 170 |
| inl | tt | inl_pct_fs 0.115, swing_V 0.952, lag_mV 25.1 | reltol 1e-4 (and 1e-3 with chgtol 1e-16: the same) | 240 (254) |
| inl | ss_hot | inl_pct_fs 0.102, swing_V 0.862, lag_mV 25.9 | reltol 1e-4, chgtol 1e-16 | 377 |
| inl | ss_cold (3.0 V) | inl_pct_fs 0.085, swing_V 0.895, lag_mV 5.9 | reltol 1e-4, chgtol 1e-16 | 445 |
| inl | sf_cold (3.6 V) | inl_pct_fs 0.110, swing_V 0.978, lag_mV 5.5 | reltol 1e-4, chgtol 1e-16 | 456 |
| inl | ff_hot | inl_pct_fs 0.145, swing_V 1.022, lag_mV 49.9 | reltol 1e-4 | 223 |
| ramp | tt | clipped 0, wrong_decisions 0, swing_V 0.920, g8_top_mV 112.1, g8_dev_mV 0.039 | reltol 1e-4 | 273 |
| ramp | ss_cold (3.0 V) | clipped 0, wrong_decisions 0, swing_V 0.867, g8_top_mV 115.4, g8_dev_mV 0.047 | reltol 1e-4 | 402 |
| ramp | ss_hot (3.0 V) | clipped 0, wrong_decisions 0, swing_V 0.834, g8_top_mV 111.2, g8_dev_mV 0.047 | reltol 1e-4, chgtol 1e-16 | 530 |
| ramp | tt, `--at vdd=3.0` | clipped 0, wrong_decisions 0, swing_V 0.907, g8_top_mV 116.2, g8_dev_mV 0.037 | reltol 1e-4, chgtol 1e-16 | 525 |
| settle | tt | err_pct 0.00063, drift_pct 0.016 | reltol 1e-3 (its own deck) | 18 |
| decide | tt | dark_mV 3.78, trip_err_mV -6.01 (dark warm-up row; mismatch samples not run) | reltol 1e-4, chgtol 1e-16 | 204 |

The inl run at ff_hot, and the ramp runs at tt and ss_cold, were made before chgtol 1e-16 joined the
decks; the others as committed. Not run: ramp at sf_cold and ff_hot and
at 3.0 V for sf_cold and ff_hot, inject at ss_cold and ss_hot, the column bench at any corner, settle at all but tt, decide
at any corner but tt, and the mismatch samples. The gain-8 points lie within 0.05 mV
(pixel-referred) of the gain-8 line up to the top of 111.2 mV or more at every ramp run, against
1 mV; every full-scale bench run reached 0.8 V of column step (swing_V 0.83 to 1.02 V).

Rows and CPU seconds a bench at tt, before (first-cut pixel, reltol 1e-3: the table of 3.2) and
after: inl 18 rows, 207 to 240 s; ramp 15 to 22 rows (six forced-gain-8 rows and the full-scale
rows), 177 to 273 s; inject 11 rows, 143 to 151 s (reltol 1e-4, the 1e-3 figure of an earlier version
read 0.56 % at sf_cold); decide 8 rows, 106 to 204 s; column 7 rows, not run. At the slow
corners the cost rises by about half (inl ss_hot 377 s, ss_cold 445 s, sf_cold 456 s; ramp ss_hot 530 s). The CI budget (150
CPU-minutes) was already exceeded before; these decks added to it (met since the fingers were joined, 3.4).

Open: the lit benches (inl, ramp, column, ratio, settle, decide) still start with 1.5 fC in the
diode, and the inject bench showed that this charge drains over several rows (2.1, 0.9, 0.5 mV ...),
not in the warm-up row alone; in inl its tail lands in the dark row and the low rows, and a tail as
in inject (0.9 mV in the second row) would be 0.11 % FS of the fit: not measured. Closed in 2.16:
the lit benches now start emptied, and small levels transfer after dark rows.
### 2.11 The column on the extracted core

signoff/melcor.toml lists core (with its layout) in place of ota, caparray and comparator, so every
column bench simulates the core's extraction (devices as drawn and wiring capacitance; wire
resistance is not extracted). The loop bench is a command bench on the core's netlist: melcor.loop
moves the gates on VG (the input pair's VG half, 120 um) to a port VGO and runs benches/loop.sp,
whose Middlebrook injections sit between VG and VGO; the same script on the schematic netlist
(`--schematic`) breaks the loop at the OTA's inverting pin. Each figure is one run of
`signoff sim signoff/melcor.toml BENCH --corner CORNER --samples 0 -j 1`, with `--schematic` for the
schematic core, on 2026-12-23, from the layout and sources as committed (the schematic ratio run and
the column runs used the default -j; column extracted used -j 2). CPU seconds are user + sys of the
whole command (/usr/bin/time); an extracted run includes the core's extraction.

| bench, figure | corner | schematic core | extracted core | CPU s schematic / extracted |
|---|---|---|---|---|
| ratio, gain_ratio (gain-1 slope, gain-8 slope) | tt | 7.9863 (1.0002, 7.9877) | 7.9839 (1.0005, 7.9879) | 54 / 80 |
| noise, hg_uV (OTA + caparray + comparator part) | tt | 166.66 (98.5) | 165.05 (core 96.8) | 15 / 28 |
| settle, err_pct | tt | 0.00055 | 0.0032 | 26 / 34 |
| loop, pm_deg at -40 C / 125 C | tt | 65.82 / 68.34 | 64.07 / 66.64 | 11 / 32 |
| column, err_pct_fs at VDDA 3.3 / 3.0 / 3.6 V | tt | 0.0194 / 0.0192 / 0.0195 | 0.0175 / 0.0173 / 0.0176 | 183 / 340 |
| column, power_uw | tt | 145.72 | 146.11 | (same runs) |
| noise, hg_uV | ff_hot | 209.17 | 207.05 | 16 / 18 |
| noise, hg_uV | ss_hot | 193.07 | 191.37 | 15 / 21 |
| settle, err_pct | ff_hot | 0.0017 | 0.0027 | 23 / 28 |
| settle, err_pct | ss_hot | 0.00055 | 0.0026 | 17 / 39 |
| loop, pm_deg at -40 C / 125 C | ff_hot | 63.46 / 66.00 | 61.76 / 64.31 | 10 / 32 |
| loop, pm_deg at -40 C / 125 C | ss_hot | 68.45 / 70.92 | 66.70 / 69.24 | 12 / 36 |
| loop, pm_deg at -40 C / 125 C | ss_cold | - | 66.70 / 69.24 | - / 43 |
| loop, pm_deg at -40 C / 125 C | sf_cold | - | 63.58 / 66.06 | - / 40 |
| ratio, gain_ratio (gain-1 slope) | ss_cold | - | 7.9852 (1.0005) | - / 109 |
| ratio, gain_ratio (gain-1 slope) | sf_cold | - | 7.9839 (1.0005) | - / 87 |
| ratio, gain_ratio (gain-1 slope) | ff_hot | - | 7.9814 (1.0006) | - / 68 |
| ratio, gain_ratio (gain-1 slope) | ss_hot | - | 7.9875 (1.0003) | - / 66 |
| decide, trip_err_mV (nominal, no samples) | tt | - | -9.65 | - / 123 |
| column, worst err_pct_fs of VDDA 3.3 / 3.0 / 3.6 V (-j 2) | ss_hot | - | 0.0148 | - / 260 |
| column, worst err_pct_fs of VDDA 3.3 / 3.0 / 3.6 V (-j 2) | ff_hot | - | 0.0183 | - / 271 |
| noise, hg_uV | ss_cold / sf_cold | - | 141.12 / 147.33 | - / 32, 29 |
| settle, err_pct | ss_cold / sf_cold | - | 0.0024 / 0.0027 | - / 48, 39 |

Every row holds its limit on the extracted core at these corners; the high-gain noise stretch
(200 uV) is missed at ff_hot on both cores. The extraction costs the phase margin 1.7 deg (61.76 deg
at ff_hot, -40 C, against 60), from OUT's 67 fF and the folding nodes' 40 fF. The loop's ss_cold and ss_hot
runs are the same circuit (the row sets the temperature, and both corners are ss at 3.0 V). The
decide bench's nominal trip error at tt, -9.65 mV, lies beside the schematic's -9.67 mV of 3.2
(same first-cut photodiode), so the mirrored comparator tracks left no offset of their own. Not run
on the extracted core: column at the other corners, noise and settle at ss_cold and sf_cold, the
mismatch samples of ratio and decide, and the inl, ramp and inject benches; CI has run every one of
them on the extracted core since (docs/review.md).

| failure | cause | fix |
|---|---|---|
| The noise bench on the extracted core put 96.9 uV under part_bench_uV | melcor.noise names a source's block from its instance path (xota, xcaparray, ...); the extracted core is flat, its devices xcol.xcore.x0 and on | sources under xcore that are in no leaf count as part_core_uV (96.8 uV at tt, against 98.5 uV for ota, caparray and comparator on the schematic) |
| The planted fault cf1_two_units (one Cf7 unit on OUT in caparray.spice) would no longer move the ratio | with the core extracted, the ratio bench simulates the drawn array, which the schematic patch does not change | the fault is planted in caparray.spice and in the drawn plan alike, with build = "make layout": LVS matches and the ratio bench reads 3.995 at tt (a copy of the project, `signoff sim signoff/melcor.toml ratio --corner tt --samples 0`, 2026-12-23) |

The clean-clone CI run of 2026-12-23 (commit 453a01c) ran every row on the extracted core:

| failure | cause | fix |
|---|---|---|
| inject_ratio 0.506 % at sf_cold against 0.5 % (0.149 to 0.506 % over the five corners); 0.238 % with the schematic core in the same sources (`signoff sim signoff/melcor.toml inject --corner sf_cold --samples 0 --schematic`), 0.500 % with the extracted core and the 50 ohm, 100 pF reference | in the injected rows the column step per VINJ of the forced-gain-8 rows comes out 0.6 % above that of the forced-gain-1 rows (12.69 against 12.61 mV per 30 mV of VINJ), while both are read at clocks 16 and 36, before any flip: the row before leaves a memory that depends on its gain. Not found. Ruled out on copies of the CI deck: OUT's wiring to VBNC and VBPC (1.8 and 0.6 fF, deleted: 0.506 %), and a 2 pF decoupling capacitor on VBNC (0.520 %), and the 20.6 fF of wiring between COL and F7, whose collectors run side by side under the array (deleted: 0.501 %). With the drawn devices' junction areas and perimeters deleted it reads 0.475 %, and with the gain-8 rows before the gain-1 rows 0.588 % (the same sign), so it is no slow drift over the run. The steps of that swapped run show the memory: a row after a gain-8 row reads 0.14 to 0.22 mV more column step than the same VINJ after a gain-1 or automatic row (13.09, 25.76, 38.41, 51.07, 63.74 mV against 13.09, 25.59, 38.22, 50.87, 63.52 mV), so something that the gain-8 row's high OUT charges at the row's end is still discharging into COL between clocks 16 and 36 of the next row. That is VBN: after a gain-8 row it stands 0.2 mV low at clock 16 and rises 0.19 mV by clock 36, against 0.07 mV after a gain-1 row (the CI deck rerun with the bias nodes saved); VBN carries the OTA's folding sinks, whose drawn wiring gives it 14 fF to each folding node, and the column load, whose current it sets | the column load's sink takes its gate from a line of its own, VBNL (circuits/bias.spice: the same 100 kOhm and 2 pF low-pass from the reference diode as VBN), so the folding nodes' kick on VBN no longer moves the column current: 0.227 % at sf_cold (`signoff sim signoff/melcor.toml inject --corner sf_cold --samples 0`, 2026-12-23, with the core's fingers joined, 3.4). The CI deck's sf_cold run folder rerun by hand with ngspice (2026-12-23) read 0.2269 % with VBNL, and 0.1708 % with the two 14 fF wiring capacitors VBN-folda and VBN-foldb deleted instead: the column load carried most of the error, the OTA's own sinks the rest. Tried before: VBN's filter capacitor at 8 pF (was 2 pF) reads 0.131 % at sf_cold on a copy of the CI deck, but the gain ratio rises to 8.0155 (tt) and 8.0403 (ss_hot) from 7.986, because the flip's own kick on VBN then lasts to the strobe (`signoff sim signoff/melcor.toml ratio --corner tt,ss_hot --samples 0` on a copy of the project, 2026-12-23); not kept |

The 14 fF between VBN and each folding node is the sinks' own geometry, not a track: the sink
fingers are 10 um long, and the folding node's Metal2 drain bar crosses every finger's poly (Magic
counts Metal2 edges over poly at 37.6 aF/um and fringe to 8 um away). Layout variants of
layout/core.py extracted alone with the kit's Magic deck (2026-12-23) kept most of it: the drain bar
at the finger's foot 11.4 fF; drain and source exchanged, so the folding node takes the strips
under the source bar and a VSS bar crosses the poly, 12.1 fF; that with a VSS shield bar between,
11.7 fF. The coupling stays in the drawn core, and the column load no longer shares its line.

### 2.12 Crossings

`make crossings` on the current design, the column benches on the extracted core (docs/crossings.md,
2026-12-23, 446 CPU s): no block stopped and every nominal figure met its row.

| failure | cause | fix |
|---|---|---|
| Range decision at x_ff_hot_3v0 (ff, 125 C, VDDA 3.0 V, VDDD 1.08 V, bcs passives) over 30 mismatch samples, on the design before: mean -22.1 mV, mean - 3 sigma -32.0 mV against -25 mV | the first bench photodiode's 10 kOhm pinning hold gave FD a 20.0 mV dark step at 125 C | the pinned bench photodiode (2.8); 30 samples now read mean -7.35 mV, sigma 2.86 mV, mean - 3 sigma -15.93 mV (`signoff sim crossings/melcor_crossings.toml decide --corner x_ff_hot_3v0 --samples 30 -j 3`, 2026-12-23, with the decide bench's mended reach of 2.5): met |
| One of those 30 samples (11) stopped with "timestep too small" 45 ns after the comparator's clock | a slow latch decision (OUT 6.5 mV below VTH) handed CMPN to the down-shifter at VDDD 1.08 V and 125 C, and ngspice stopped in the down-shifter's flip at reltol 1e-3 with gear | not fixed in the decks: the same deck passes at reltol 1e-4 (-1.85 mV) and with method=trap; the row's 30 samples at tt and 30 at ff_hot run without a stop (docs/crossings.md) |
| Dark step 5.38 mV at x_ff_hot_3v0 | FD's junction leakage 0.07 mV; the column's settling from the pixel reset (about 1.2 mV) and the hold's current, in every row; 15.0 aC of the bench photodiode's lag after the warm-up row's start charge, which the lit rows lack (docs/crossings.md) | not fixed: the decide bench's error from it is conservative by about 3 mV and needs a bench photodiode that empties below 280 aC (signoff/pending, bench_photodiode) |
| High-gain noise 211.8 uV at x_ss_hot_bcs and 209.1 uV at x_ff_hot_3v0 against the 200 uV stretch (300 uV binding: met) | at 125 C every thermal source grows | not fixed: a stretch row; ff_hot reads 216.3 uV |
| The settle bench swung OUT 0.47 to 0.52 V at the crossings, below the top of the gain-8 range | qgain 3.8 fF in that bench | qgain 5.8 fF (2.13); the crossings were run again with it |

### 2.13 Reference line

VREF reaches every transient bench as one column's share of a reference line that 1920 columns share
(benches/lib/testbed.spice, benches/core_settle.sp): the buffer's 0.5 ohm output resistance times the
column count, 960 ohm, and the 2 pF of MIM decoupling that fits beside one column (about 1,350 um2).
Every column of a row flips at once in a flat image, so the share's own flip charge stands for all
of them. The settle bench, at forced gain 8 near the top of its range (the largest flip), prints what
the reference must supply (`signoff sim signoff/melcor.toml settle --corner tt --samples 0`,
2026-12-23, first-cut pixel and schematic core):

| figure | tt |
|---|---|
| charge returned to the reference from G1 opening to 300 ns after G8 closes | 91.9 fC a column (176 pC for 1920 columns) |
| largest move of VREF in that window | 15.8 mV |
| VREF just before the strobe less VREF just before the flip | -4 uV |
| settling error at the strobe | 0.00055 % (0.00014 % with the 50 ohm, 100 pF reference) |

With the 6 um pixel, the extracted core, the column load on VBNL and the settle bench's first
qgain of 3.8 fF (below), the clean-clone CI run of 2026-12-23 (commit 2ec99b1) printed, at tt / ss_cold / ss_hot / sf_cold / ff_hot: 74.9 / 71.6 /
71.4 / 77.3 / 78.6 fC a column (144 pC at tt for 1920 columns), VREF's largest move 12.4 / 10.7 / 9.0 /
14.3 / 13.6 mV, residue -3 / -4 / 7 / -5 / 3 uV, settling error 0.00041 / 0.00022 / 0.0022 / 0.00060 /
0.00037 %.

| failure | cause | fix |
|---|---|---|
| The settle bench's row, said to lie near the top of the gain-8 range, swung OUT only 0.47 to 0.52 V at the crossings and 0.49 V at tt (docs/crossings.md), against the 0.9 V that the gain-8 range reaches at its 111.9 mV top | its 90 mV level was turned into charge by qgain 3.8 fF, 0.62 to 0.73 V of column step a volt, where the lit benches use 5.8 fF | qgain 5.8 fF: swing_V 0.732 (tt), 0.676 (ss_hot), 0.800 (ff_hot); err_pct 0.00041, 0.0018, 0.0011 %; flip_charge_fC 106.6, 101.8, 109.6; vref_kick_mV 16.3, 12.0, 17.4; vref_residue_uV -4, 8, 0 (`signoff sim signoff/melcor.toml settle --corner tt,ss_hot,ff_hot --samples 0 -j 2`, 2026-12-23). The figures above this table were made with 3.8 fF |
| The loop and noise benches still gave VREF 50 ohm and 100 pF, the ideal reference that the transient benches had left (R15); no note said why | not carried over when the share came | both take the share, 960 ohm and 2 pF; in the noise bench the 960 ohm is noiseless, since it stands for the shared buffer's load and not for a resistor of the column. Phase margin at ff_hot and -40 C 60.63 deg (61.17 before), 63.40 at 125 C; noise_hg 216.41 (ff_hot) and 172.41 uV (tt), against 216.29 and 172.30 (`signoff sim signoff/melcor.toml loop --corner ff_hot,tt --samples 0 -j 2` and the same for noise, 2026-12-24) |

The share recovers in 1.9 ns (960 ohm and 2 pF), so the residue at the strobe is set by the
reference buffer's own loop, which is not modelled: the datasheet states the charge a flip returns.

### 2.14 The model bench

The column's real-number model (model/melcor_column.sv) takes its parameters at every corner from
block runs that the model bench makes itself (melcor/model.py): the follower's DC curve
(benches/model_follower.sp: pixel, column load, bias and the 2 pF line), the extracted core's closed
loop, clip levels and trip point (benches/model_core.sp: the core driven through its shifters at the
row timing, COL through 40 kOhm and 2 pF, the bench's VREF and VTH shares, 1 pF and 40 fF on OUT), two
dark rows of the whole column at forced gain 1 and 8 for the output offsets (benches/model_dark.sp),
and the noise estimate of the noise row (benches/noise.sp and melcor.noise). At tt the whole column
runs the input ramp as transistors (benches/model_ramp.sp) and the model is fed each row's FD levels.
Each figure below is one run of `signoff sim signoff/melcor.toml model --corner CORNER --samples 0`,
2026-12-23.

| failure | cause | fix |
|---|---|---|
| gain8 read 7.9749, with a square term of 0.077 /V, and agree_mV 1.326 at tt | the core deck held each gain-8 step 0.6 us, and OUT still moved 0.36 mV in the last 50 ns of a 200 mV step | each step is held 1.5 us: gain8 7.9865, square8 0.004 /V, agree_mV 0.906 |
| out_min read 1.046 V at tt | the low clip level was read after G8 had opened and G1 had closed, with OUT on its way back to gain 1 | it is read 20 ns before G8 opens: 0.178 V |
| The core alone gives output offsets 0.3 to 16.5 mV (at OUT) below the column's dark rows; at tt its gain-8 offset is 21.4 mV against 26.6 mV, more than the whole 4 mV of model_agree | the pixel side moves the dark level (COL still settling at the reset sample, RST and TX feedthrough), which the core alone does not see | the offsets come from two dark rows of the whole column (benches/model_dark.sp); the core's own figures are printed beside them |
| The model's row bench never released the sequencer from reset (its count stayed unknown) | in Icarus, a declaration's initial value gives no edge | the reset is driven from time 0 |
| vvp exited 0 on a bad parameter file | in Icarus the argument of $finish is a verbosity level, not an exit code | errors use $fatal, which exits 1 |
| model_core.sp fed COL through 7 kOhm, called the follower's 1/gm at 5 uA, and core_settle.sp through 21 kOhm, called 1/(gm + gmb); neither figure named a run | both were estimates. The pixel's output resistance at 5 uA reads 39.0 to 40.2 kOhm at tt: 40.2 mV (FD 3.1 V), 39.6 mV (2.7 V) and 39.0 mV (2.3 V) of COL for 1 uA (a copy of the model bench's follower deck at tt with a current source of -0.5 to +0.5 uA on COL, FD held, 2026-12-24) | both decks feed COL through 40 kOhm. The model bench reads every step on COL itself, but with 40 kOhm COL arrives with an 80 ns time constant, and the core deck's 0.6 us gain-1 stairs read gain1 0.99925 and square1 7.2e-4 /V at tt, OUT lagging COL; held 1.5 us, as the gain-8 stairs: gain1 1.00018, square1 1.0e-5 /V, agree_mV 0.933 (`signoff sim signoff/melcor.toml model --corner tt,ss_hot --samples 0 -j 2`, 2026-12-24). core_settle's COL step ends 1.8 us before the flip: core_settling_hg 0.00081 (tt) and 0.0019 % (ff_hot) (`signoff sim signoff/core.toml core_settle --corner tt,ff_hot --samples 0 -j 2`, 2026-12-24) |

### 2.15 Logic bench and flow

The sequencer runs in two Icarus benches of the command bench logic (tb/run.sh): tb/column_tb.sv, 19
rows around the model (phase order and non-overlap, the decision, forced gains, tester pins without
tm, injection), and tb/reset_tb.sv (every input unknown at power-up, random 0, 1, x and z during 128
clocks of reset, then known rows and a reset in mid-row). flow/run.sh takes rtl/seq.sv through the
kit's stock OpenROAD flow at 10 MHz with CORNERS = slow fast, and times the routed design one corner at
a time with a 5 % derate (flow/sta.tcl).

| failure | cause | fix |
|---|---|---|
| The flow stopped with STA-0340 (cannot open 6_final.sdc) after detailed routing with 0 violations | ORFS writes 6_final.sdc by a copy rule of its own, which the target 6_report.log does not pull in | flow/run.sh asks make for both targets |
| Setup and hold slack printed as 0.000 at the slow corner while report_checks showed 78.975 and 0.405 ns | sta::worst_slack_cmd, an internal command, takes other arguments than the script gave it | sta::worst_slack -max and -min: 78.975 and 0.405 ns (`signoff sim signoff/melcor.toml flow --corner tt`, 2026-12-23) |
| The first logic bench passed a copy of rtl/seq.sv whose comparator clock ended on the edge that opens G1 (CompareEnd 39) | the check let G1 open in the clock in which the comparator clock ends | the comparator clock must end at least one clock before G1 opens; that copy then fails |

Both timing corners use one extraction of the wiring (OpenRCX has one rule set for the platform), so
they differ in the cells' Liberty alone. Icarus ignores the cells' timing blocks, so the routed
netlist's run of tb/seq_tb.sv, which gives the switching for the power report, is a zero-delay check.

### 2.16 Bench photodiode started emptied

An empty pinned diode is fully depleted: the doping, not a floating capacitance, sets its potential.
The bench photodiode (benches/lib/drivers.spice) now keeps an edge charge above its pinning level:
an empty well lifted above vpin gives up the donor charge of its edge (cedge 5 fF over the first
vedge 0.4 V, 2 fC in all), no electrons, while TX's rising edge couples at most about 1.3 fC. An
emptied node is therefore lifted no higher than the transfer transistor's barrier, and a small charge
on it drains through the transistor. Past the edge only 0.03 fF of trace is left. Every lit bench
starts emptied (qstart 1 aC, benches/lib/testbed.spice). The 1.3 fC, the transistor's 0.41 fF of
source side, the 3.1 V ride and the clamp's 1.70 V step come from check decks of the pixel alone
with the bench photodiode, run by hand on 2026-12-23 and not kept in the project. Other figures are from `signoff sim
signoff/melcor.toml BENCH --corner C --samples 0`, 2026-12-23 and 24, unless a row says otherwise.

| failure | cause | fix |
|---|---|---|
| An emptied bench photodiode transferred nothing at 10, 20 and 30 mV after two dark rows: column steps of 0.84, 0.84 and 0.88 mV against 0.78 mV dark, and 84.2 mV at 90 mV (the column deck at tt with those levels in rows 3 to 6 and qstart 1 aC, rerun with ngspice, 2026-12-23) | TX's rising edge lifted the bare 0.3 fF node past the transistor's barrier (to 3.1 V in a check deck of the pixel alone); a charge smaller than the edge's coupled charge only lowered that ride and stayed in the diode | the edge charge above: the same deck reads 10.06, 23.19, 34.30 and 100.80 mV, dark rows 2.48 and 1.81 mV |
| The diode kept 280 to 316 aC after each transfer, which the decide bench's dark row carried as lag | TX's fall coupled into the bare node below vpin, and the model counted that coupled charge as stored electrons | the fall's coupled charge returns to the edge charge; after a transfer PD rests at 1.44 V at tt with no electrons. inl lag_mV 16.9 (tt), 17.1 (ss_hot), 25.5 (ff_hot), against 25.1, 25.9 and 49.9 |
| A clamp of the empty well at vpin (a junction to the pinning level), tried first, gave a 1.70 V column step in every dark row at tt (pixel check deck) | a junction to a fixed level is an electron source, and an open TX drains it into FD | not used |
| With the emptied start, inject read 2.17 % at tt (`signoff sim signoff/melcor.toml inject --corner tt --samples 0`, 2026-12-23) | while TX is high the transistor emits its own 0.41 fF source-side charge over its barrier, C nVt ln((N + 1)/N) in the N-th dark row after the warm-up row (7 aC, then 4 aC at tt); the gain-1 rows come first and read more | inject, which has no light, starts the diode at vstart 1.8 V, above its edge band: the empty node rides above FD (4.47 V at ss_hot), where the transistor stays off. 0.195 (tt), 0.066 (ss_cold), 0.027 (ss_hot), 0.226 (sf_cold), 0.191 (ff_hot) %, as before |

That emission is the one difference left between dark and lit rows, and no physical bench model
removes it: cancelling it would take a negative capacitance or an electron supply of about 35 aC a
row. Its size was measured. The column bench's two dark rows read 2.48 and 1.81 mV at tt, so its
range_step_mV reads -0.47 to -0.96 mV over the corners and both VDDA extremes (-0.88 to -1.79 with the
1.5 fC start), against -0.16 to +0.23 mV from the ratio bench, whose rows share one start. The decide
bench's dark row holds about 7 aC that the lit rows lack, which puts its trip error about 1.4 mV low at
tt, a conservative error. The benches with the new diode:

| bench | figures | CPU s |
|---|---|---|
| decide tt, ss_cold, ss_hot, sf_cold, ff_hot | trip_err_mV -4.94, -4.47, -5.01, -5.96, -8.50 (dark_mV 2.48, 1.58, 3.87, 1.80, 4.06); -7.58 at tt before | 30 at tt |
| column tt at VDDA 3.3 / 3.0 / 3.6 V | err_pct_fs 0.0252 / 0.0245 / 0.0258 | 87 |
| column ss_hot, ff_hot, ss_cold, sf_cold (3.0 and 3.6 V) | err_pct_fs 0.0510, 0.0589 / 0.0297, 0.0308 / 0.0213, 0.0221 / 0.0233, 0.0242 | 427 |
| inl tt, ss_hot, ff_hot, ss_cold, sf_cold | inl_pct_fs 0.113, 0.098, 0.144, 0.083, 0.108 | 363 |
| ramp tt, ss_hot, ff_hot | clipped 0, wrong 0; g8_dev_mV 0.080, 0.079, 0.215 | 287 |
| ratio tt, ss_hot, ff_hot | gain_ratio 7.9909, 7.9959, 7.9931 | 19 at tt |
| settle tt, ss_hot, ff_hot | err_pct 2.7e-13, 0.00163, 0.00151 | 10 at tt |

The stored timepoints of every bench stay within 0.7 % of those with the old diode, so the CI time
does not change. Not run by hand: the mismatch samples, ramp at ss_cold and sf_cold and at VDDA
3.0 V, and the crossings (docs/crossings.md describes the diode of 2.8).

### 2.17 Injection procedure refusals

The injection procedure (melcor/gain_ratio.py) fitted whatever records it was given. It now refuses
before it returns a ratio, with bounds whose arithmetic stands beside them in the file: a ratio
outside 7.2 to 8.8, a fit whose rms residual exceeds 5 % of its samples' rms spread, a slope under
100 times its standard error, a row whose field count differs from the header's, a repeated column
and text that is not UTF-8.

| failure | cause | fix |
|---|---|---|
| Garbled records gave a ratio with exit 0 (swapped gains 0.126, a negated gain-8 column -7.92, a halved gain-8 slope 3.96, a gain-8 sample out of place 7.13, a flat gain-8 column 0, a sample with a decimal comma 3.51), and text that is not UTF-8 ended in a traceback | the procedure checked the fields it read, never the fit, the ratio, the row's length or the encoding | the refusals above, each with a garbled record in tests/cases/ and through the command line. The inject bench at tt reads ratio_proc 8.0061, ratio_direct 7.9905 and ratio_err_pct 0.195 % as before (`signoff sim signoff/melcor.toml inject --corner tt --samples 0`, 2026-12-24); its worst fit residual is 0.12 % of the spread and its least resolution 1450 |

### 2.18 Short benches of the core for the ratio and the decision

The mismatch samples of the gain ratio (155 runs) and of the range decision (30) took 53.8 of CI's
92.4 CPU-minutes on the whole column (docs/review.md, CPU table). benches/ratio.sp and
benches/decide.sp, which the rows gain_ratio, gain_ratio_mismatch and decision_mismatch read, now
simulate the core alone: the extracted core, its ls_down back to the sequencer, the ADC's cap_cmim and
40 fF of wire on OUT, the column's lines from benches/lib/core_lines.spice, and COL from
benches/lib/follower.spice. core_lines.spice includes supplies.spice (supplies, the VREF and VTH
shares, the 1 uA reference: the block that the column's testbed.spice includes too) and sequencer.spice
(the sequencer in d_cosim and the output cells of the core's four lines), and adds the bias block and
the core's four ls_up as circuits/column.spice instantiates them. The testbed and a core bench differ
only in the pixel, the column load and the injection, with their three output cells, shifters and row
driver (now in testbed.spice); a column whose bias and common shifters move to the array's edge swaps
core_lines.spice. The follower's stand-in is a source at VDDA - 1.55 V (1.750 V at tt against the
whole column's 1.754 V at its reset sample; 2.050 against 2.029 at sf_cold, 2.004 at ff_hot) that
falls by the row's level over the transfer (clocks 17 to 22) and returns over clock 61, behind the
pixel's 40 kOhm (2.14) onto the 2 pF line, so COL's step is the pixel-referred level. The whole
column's decks stay as benches/ratio_column.sp and benches/decide_column.sp; column/melcor_column.toml
runs them under the names the locked rows read (`make ratio-column`, `make decide-column`, with
CORNER and SAMPLES), beside the short benches as ratio_core and decide_core.

The ratio's levels are 10 and 100 mV: at the strobe OUT stands 0.82 V above VREF, near the top of
gain 8, and at the comparator clock the gain-1 output lies 32.1 (ss_cold) to 33.4 (ff_hot) mV above
VTH, 29.5 mV in the nearest of 30 samples at tt (vth_gap_mV, which the reader now prints). The decision
bisects by the sequencer's exponent flag through ls_down, as before, over five rows. Neither bench has
a warm-up row: its operating point is the sequencer's reset word (CDS reset closed, comparator in
reset), the state every row starts from. With one, the ratio reads 7.98307 against 7.98291 at tt, and
its 30 mismatch samples lie within 0.00017 of those without (the same draws; 3 sigma 7.95314 against
7.95298), so the warm-up row goes; the whole column needed it for the bench photodiode (3.4). The
largest step is 50 ns, half the clock: two of the clock's breakpoints lie 100 ns apart, so any step
of 50 ns or less puts a point in the clock's low half; at 100 ns the sequencer lost clocks and gain1
read -0.07.

Equivalence runs (`make equivalence`, 2026-12-24; column/melcor_column.toml, each pair at tt and at the
row's worst nominal corner of the last CI run, --samples 0). Each bench runs at three settings: tight,
reltol 1e-4 and chgtol 1e-16 (the comparison); ci, reltol 1e-3 as CI runs; and step, tight with half
the bench's largest step (10 ns for the whole column, 25 ns for the core). A bench's numerical floor is
the larger of its figure's two moves from tight at that corner; the tolerance is the two benches'
floors added, and for the decision also each bench's last bisection step (17.5 mV / 2^7 times its
column step a volt of level: 0.13672 x (1.0823 + 1.0000) = 0.28469 mV at tt), since each trip is known
only to within it. The whole column runs eight bisection rows and, for the ratio, bench levels of
12.4 and 135 mV, which gave 10.21 and 98.93 mV of column step at tt (9.88 and 100.04 at sf_cold). The
pixel's part is what the whole column's figure holds that a core cannot: its COL still falls after the
comparator's sample at clock 36, by 73.6 and 102.2 uV at tt (29.0 and 56.3 at sf_cold) at the two
rows, so the gain-8 slope read over the clock-36 steps is 0.03 % high (gain_ratio_strobe, which the
reader now prints, reads it over COL at the strobe); and the decision is read less the column's dark
step (dark_mV). Short less whole less the pixel's part is judged; short less whole is shown beside it.
Tolerance arithmetic: ratio at tt 0.00045 + 0.00054 = 0.00099; at sf_cold 0.00076 + 0.00081 = 0.00157;
decision at tt 0.02177 + 0.01549 + 0.28469 = 0.32195 mV; at ff_hot 0.01979 + 0.01767 + 0.29367 =
0.33113 mV.

| figure | corner | whole | short | short - whole | pixel's part | short - whole - pixel | floor whole (reltol, step) | floor short (reltol, step) | bisection steps | tolerance | equal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_ratio | tt | 7.9852 | 7.9824 | -0.00288 | -0.00258 | -0.00030 | 0.00045 (0.00045, 0.00001) | 0.00054 (0.00054, 0.00002) | 0.00000 | 0.00099 | yes |
| gain_ratio | sf_cold | 7.9853 | 7.9826 | -0.00262 | -0.00242 | -0.00020 | 0.00076 (0.00076, 0.00000) | 0.00081 (0.00081, 0.00000) | 0.00000 | 0.00157 | yes |
| trip_err_mV | tt | -5.9398 | -3.4027 | +2.53716 | +2.51400 | +0.02316 | 0.02177 (0.02177, 0.00070) | 0.01549 (0.01549, 0.00000) | 0.28469 | 0.32195 | yes |
| trip_err_mV | ff_hot | -7.3954 | -3.4003 | +3.99508 | +4.10100 | -0.10592 | 0.01979 (0.01979, 0.01194) | 0.01767 (0.01767, 0.00000) | 0.29367 | 0.33113 | yes |

Short equals whole within the floor at all four: the core's ratio lies 0.00030 (tt) and 0.00020
(sf_cold) below the whole column's read over COL at the strobe, against 0.00099 and 0.00157; the
core's trip lies 0.02 mV above and 0.11 mV below the whole column's plus its dark step, against 0.32
and 0.33 mV. The figures themselves are not equal, for two named physical reasons: the whole column's
ratio reads 0.0029 (tt) and 0.0026 (sf_cold) higher, 0.0026 and 0.0024 of it from its COL still
settling after the comparator's sample; its trip error reads 2.54 (tt) and 4.00 (ff_hot) mV lower,
by its dark step, 2.51 and 4.10 mV (the transfer gate's feedthrough and the bench photodiode's
emission, 2.7 and 2.16), which a core has not. CI's decision figure thus moves up by the dark step:
the whole column's trip error is the core's less 1.58 (ss_cold) to 4.10 (ff_hot) mV. The whole
column's trip plus its dark step is 66.57 (tt) and 66.71 (ff_hot) mV of column step, the core's 66.60
and 66.60: the corner dependence of the old figure (-5.94 and -7.40 mV) was the dark step's. The step
floor is nil for the core and at most 0.012 mV for the whole column: a halved largest step only adds
points in the clocks where nothing moves.

CPU seconds of every run (user and system of its `signoff sim`, /usr/bin/time; two runs at once; 1,433
CPU-s and 720 s of wall time in all):

| run | CPU s | wall s |
|---|---|---|
| ratio.tight.tt | 57.9 | 58.5 |
| ratio.ci.tt | 23.4 | 23.7 |
| ratio.step.tt | 56.1 | 56.6 |
| ratio_core.tight.tt | 15.9 | 15.7 |
| ratio_core.ci.tt | 8.7 | 8.3 |
| ratio_core.step.tt | 18.5 | 18.4 |
| ratio.tight.sf_cold | 77.4 | 78.2 |
| ratio.ci.sf_cold | 25.7 | 25.9 |
| ratio.step.sf_cold | 62.8 | 62.9 |
| ratio_core.tight.sf_cold | 22.3 | 22.3 |
| ratio_core.ci.sf_cold | 8.9 | 8.5 |
| ratio_core.step.sf_cold | 20.9 | 20.7 |
| decide.tight.tt | 160.3 | 161.0 |
| decide.ci.tt | 52.6 | 52.6 |
| decide.step.tt | 160.0 | 160.7 |
| decide_core.tight.tt | 59.9 | 60.2 |
| decide_core.ci.tt | 23.3 | 23.2 |
| decide_core.step.tt | 66.5 | 66.8 |
| decide.tight.ff_hot | 163.3 | 164.0 |
| decide.ci.ff_hot | 48.5 | 48.4 |
| decide.step.ff_hot | 161.7 | 162.4 |
| decide_core.tight.ff_hot | 55.9 | 56.0 |
| decide_core.ci.ff_hot | 23.0 | 22.9 |
| decide_core.step.ff_hot | 58.7 | 58.8 |
| all | 1432.4 | |

Runs at tt with the short benches as CI runs them (2026-12-24):

| run | figures | CPU s |
|---|---|---|
| `signoff sim signoff/melcor.toml ratio --corner tt -j 2` | gain_ratio 7.98291 (last CI, whole column, 10 and 40 mV: 7.9909); gain_ratio_mismatch 3 sigma 7.95298 (7.9686), mean 7.98222, sigma 0.00975, samples 7.9672 to 8.0062 | 189 for 31 runs, 5.9 s a run of ngspice (melcor.runtime) |
| `signoff sim signoff/melcor.toml decide --corner tt -j 2` | decision_mismatch 3 sigma -10.247 to +4.268 mV (last CI, whole column: -13.11 to +2.62), mean -2.99, sigma 2.42 | 389 for 30 runs, 13.0 s a run |
| `signoff sim signoff/melcor.toml ratio --corner tt,ss_cold,ss_hot,sf_cold,ff_hot --samples 0 -j 2` (as column/melcor_column.toml's ratio_core) | gain_ratio 7.98291, 7.98310, 7.98597, 7.98183, 7.98192; range_step_mV -0.215, -0.139, -0.046, -0.187, -0.337 | - |
| `make decide-corners` | trip_err_mV -3.28 (tt), -3.28 (ss_cold), -1.09 (ss_hot), -5.47 (sf_cold), -3.28 (ff_hot), five rows (1.09 mV steps): the core's worst nominal corner is sf_cold, where make decide-seeds now starts | 73 |
| one ratio run alone, tt, `/usr/bin/time signoff sim signoff/melcor.toml ratio --corner tt --samples 0`, twice | 7.98291 | 9.3 and 8.7 (5.9 and 6.2 s of ngspice); the whole column's deck the same hour: 16.4 (13.8) |
| one decide run alone, tt, the same | -3.28 mV | 15.4 and 16.9 (12.7 and 13.8 s of ngspice); the whole column's deck the same hour: 34.7 (32.6) |
| the planted fault tests/faults/cf1_two_units.patch on a scratch copy, `make layout extracted`, ratio at tt --samples 0 | gain_ratio 3.99447, row gain_ratio missed: caught | 8.9 |

The 30 ratio samples spread wider on the core (sigma 0.00975; 0.0101 with --seed 2) than on the whole
column at the same levels (0.00656; 0.00765 with --seed 2; `signoff sim column/melcor_column.toml
ratio --corner tt -j 2 --at level1=0.0124 --at level2=0.135`, 3 sigma 7.96414). The two netlists list
their devices in another order, so one seed draws other capacitor values in each. Each sample's deck,
rerun by hand with an operating point and its cap_cmim values printed, gives the drawn ratio 1 +
Cf7/Cf1: sigma 0.00987 over the core's 30 seeds and 0.00659 over the whole column's (Cf1's own spread
0.135 and 0.085 %, against the kit's 0.110 % for one 82 um2 unit). The figure follows that drawn ratio
with correlation 0.998 in both, and the rest spreads by sigma 0.00057 (core) and 0.00051 (whole
column). The difference is the draw; the benches answer a capacitor ratio alike.

Estimate of CI with the short benches: the ratio's 155 runs at 5.9 to 6.2 s of ngspice a run, the
decision's 30 at 12.7 to 13.8 s, measured alone beside the whole column's decks at 13.8 and 32.6 s
(the last CI's means were 14.6 and 31.9 s). Scaled by those ratios to the last CI's means, the ratio
takes 155 x 6.4 s = 16.5 CPU-minutes (37.8 before) and the decision 30 x 13.1 s = 6.5 (16.0), so CI
falls from 92.4 to about 61.6 CPU-minutes; with the seconds measured alone, 60.8. That is at the 60
CPU-minute limit, not clearly under it, and the planted fault's five ratio runs (outside the table)
fall from about 75 to 30 s. What is left in the short benches is the core and its lines: a row costs
about 900 timepoints, three quarters of them in the clocks where a switch or the comparator moves
(the comparator's clock alone about 220), each point about 3.7 Newton iterations over 93 PSP devices,
of which the four shifters are 40.

| failure | cause | fix |
|---|---|---|
| The first short ratio read 7.9830 at tt against the whole column's 7.9909 (-0.0079) | the whole column's rows spanned 8.5 to 30 mV of column step and the core's 10 to 100 mV, and the column's COL still falls after the comparator's sample, 73 uV at the 8.5 mV row and 100 uV at the 30 mV row, which the gain-8 slope over the clock-36 steps reads as 0.12 % more gain | the whole column runs at the core's steps for the comparison, and the reader prints gain_ratio_strobe, the gain-8 slope over COL at the strobe; the core's figure equals that within the floor |
| The short ratio with a 100 ns largest step read gain1 -0.069 and gain_ratio 7.903 at tt | two of the clock's breakpoints lie 100 ns apart, and a step longer than the clock's 50 ns low half skipped it: the sequencer lost clocks | largest step 50 ns |

After the split of 2.19 the core benches take the edge's lines (core_lines.spice: the edge's bias
generator, reference buffer and control drivers with this column's shares, the column's own G1 and G8
shifters and VREF decoupling), and both pairs ran again (`make equivalence`, 2026-12-24, the commit
after 2.20's banding bench, two runs at once, 1,787 CPU-s):

| figure | corner | whole | short | short - whole | pixel's part | short - whole - pixel | floor whole (reltol, step) | floor short (reltol, step) | bisection steps | tolerance | equal |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain_ratio | tt | 7.983 | 7.9821 | -0.00087 | -0.00020 | -0.00067 | 0.00095 (0.00095, 0.00001) | 0.00137 (0.00096, 0.00137) | 0.00000 | 0.00232 | yes |
| gain_ratio | sf_cold | 7.9813 | 7.9805 | -0.00079 | -0.00006 | -0.00073 | 0.00035 (0.00035, 0.00014) | 0.00019 (0.00019, 0.00013) | 0.00000 | 0.00054 | no |
| trip_err_mV | tt | -10.71 | -8.0534 | +2.65676 | +2.61600 | +0.04076 | 0.19682 (0.19682, 0.00730) | 0.01302 (0.01302, 0.00000) | 0.28535 | 0.49519 | yes |
| trip_err_mV | ff_hot | -13.315 | -8.8721 | +4.44260 | +4.38000 | +0.06260 | 0.01660 (0.01660, 0.00720) | 0.01144 (0.01144, 0.00000) | 0.29381 | 0.32185 | yes |

The decision holds: the core's trip lies 0.04 (tt) and 0.06 (ff_hot) mV from the whole column's plus
its dark step (2.62 and 4.38 mV), against 0.50 and 0.32 mV. The ratio holds at tt (0.00067 against
0.00232, where the core's own floor is its step floor: 0.00137 with half its largest step) and is
missed at sf_cold: the core reads 0.00073 below the whole column read over COL at the strobe, against
a tolerance of 0.00054 from floors of 0.00035 and 0.00019. That is 0.009 % of the ratio and about a
hundred-and-fiftieth of the row's margin, so the rows are unchanged by it, but it is not inside the
floor, and its cause is not found. The column's load on COL was tried on the core (the follower's
stand-in raised by its 0.2 V drop, colload on the shared VBNL and VBNC): 7.9806 against 7.9805 at
sf_cold, no change, so the load's kicks on VBNC are not it.

| run | CPU s | wall s |
|---|---|---|
| ratio.tight.tt | 64.9 | 65.1 |
| ratio.ci.tt | 21.4 | 21.3 |
| ratio.step.tt | 60.8 | 61.0 |
| ratio_core.tight.tt | 22.6 | 22.5 |
| ratio_core.ci.tt | 9.7 | 9.4 |
| ratio_core.step.tt | 26.5 | 26.5 |
| ratio.tight.sf_cold | 70.9 | 71.2 |
| ratio.ci.sf_cold | 22.8 | 22.6 |
| ratio.step.sf_cold | 66.9 | 67.1 |
| ratio_core.tight.sf_cold | 25.0 | 25.1 |
| ratio_core.ci.sf_cold | 10.6 | 10.5 |
| ratio_core.step.sf_cold | 30.8 | 30.8 |
| decide.tight.tt | 199.0 | 199.7 |
| decide.ci.tt | 75.5 | 75.3 |
| decide.step.tt | 218.3 | 218.9 |
| decide_core.tight.tt | 81.7 | 81.8 |
| decide_core.ci.tt | 30.3 | 30.1 |
| decide_core.step.tt | 80.8 | 80.8 |
| decide.tight.ff_hot | 179.0 | 179.7 |
| decide.ci.ff_hot | 77.7 | 77.5 |
| decide.step.ff_hot | 207.5 | 208.0 |
| decide_core.tight.ff_hot | 85.6 | 85.8 |
| decide_core.ci.ff_hot | 35.6 | 35.3 |
| decide_core.step.ff_hot | 83.1 | 83.1 |
| all | 1786.8 | |

### 2.19 What each column owns and what the row shares

The column (circuits/column.spice) now holds only what one column owns: the pixel, the column load,
the drawn core, the test injection, the up-shifters of G1 and G8 (set by the column's own decision),
the down-shifter and its VREF decoupling. The column's own bias devices are the mirror transistors
whose gates take the shared lines: the OTA's tail (VBP), folding sinks (VBN) and cascodes (VBNC,
VBPC) inside the core, and the load's sink (VBNL) and cascode (VBNC) inside colload; they keep their
sizes and mirror the edge's masters at the same length, so no per-column bias block is needed. The
rest sits at the array's edge, one block a file:

| block | file | content |
|---|---|---|
| bias | circuits/bias.spice | 1 uA references through rhigh/cap_cmim low-passes near 70 Hz (PMOS sources' filter to VDDA, NMOS sources' to VSS); each line driven by a master, a diode of the column devices' unit at their density, fed by a long source (gm/Id 1.6 and 2.2 against the masters' 5 to 6): VBN 3240 units, VBNL 432, VBNC 156, VBP 912, VBPC 84; 4.85 mA from VDDA at tt |
| ctrl_driver | circuits/ctrl_driver.spice | ls_up and one stage for RST_H (CDS reset), two for CLK_H (comparator clock); INJ_H and INJ_HB from their shifter |
| row_driver | circuits/row_driver.spice | RST's shifter and driver on VBOOST, TX's and RS's on VDDA, one stage each |

VREF stays a bench buffer (benches/lib/drivers.spice, vref_buffer): a load-compensated
transconductor in unity feedback, 1/gm = 83 ohm flat to its second pole at 50 MHz and rising above it,
so the line's own capacitance sets its bandwidth (2.0 MHz on the whole line), with 5 nV/rtHz of
input-referred white noise. IREF (1 uA) carries its shot noise, 0.566 pA/rtHz, and the noise bench's
VDDA and VDDD 50 nV/rtHz each (bench noise sources whose density holds at every temperature).

#### Lines and shares

Every shared line reaches a bench column as its share (benches/lib/edge.spice, its figures as
.params): the driver's resistance times the columns it serves (edge_bias, edge_controls, edge_row, one
each a bench) and the line's resistance times the columns (share_bias, share_controls, share_row, one
each a bench column), noiseless, into the wire that one column adds; the column's own gates are the
column's. A bench of two columns sets edge_columns=480 and row_pixels=960 and gives each column its
own shares. The lines along the edge are TopMetal2, 960 x 12 um = 11.52 mm: 14.5 mOhm/sq, the high
corner of the kit's extraction deck (libs.tech/magic/ihp-sg13g2-extract.tech: "resist (allm7)/metal7"
11 mOhm/sq typical, 15 with "actually 14.5" high, 7 low; libs.tech/parasitics/itf/sg13g2_typ.itf:
TopMetal2 RPSQ 0.011, WMIN 2.0 um), 20 um wide for VBN and VREF (8.35 ohm), 4 um for the others
(41.8 ohm). Their wire a column is TopMetal2 over TopMetal1 along the whole 12 um (the same deck:
12.97 aF/um2 and 44.7 aF/um a side): 4.2 fF at 20 um, 1.7 fF at 4 um. The row lines run in the 6 um
pixels in Metal3 0.5 um wide, 11.52 mm: 103 mOhm/sq high corner (88 typical), 2.37 kOhm, and 1.5 fF
a pixel over Metal2 and beside its neighbours (67.2 aF/um2, 49.5 aF/um). The masters' resistance is
their 1/gm at ss_hot, the slowest (circuits/bias.spice on its whole lines, op, 2026-12-24); a
digital driver's is its simulated 10-90 % edge at ss_hot over 2.2 C, less the line (the driver on its
whole line lumped at the far end, 2026-12-24). Elmore time at the last column: driver times the
whole line's capacitance plus half the line's resistance times it.

| line | driver resistance (ss_hot) | line | share a column | wire a column | whole line | Elmore at the last column, tt / ss_hot |
|---|---|---|---|---|---|---|
| VBN | 61 ohm (49 tt), master 1/gm | 8.35 ohm | 66.6 kOhm x 960 cols | 4.2 fF | 2.78 nF + 0.24 nF master | 161 / 196 ns |
| VBNL | 458 ohm (370 tt) | 41.8 ohm | 480 kOhm | 1.7 fF | 0.37 nF + 0.03 nF | 158 / 193 ns |
| VBNC | 2173 ohm (1717 tt) | 41.8 ohm | 2.13 MOhm | 1.7 fF | 80 pF + 6 pF | 148 / 187 ns |
| VBP | 266 ohm (214 tt) | 41.8 ohm | 296 kOhm | 1.7 fF | 0.66 nF + 0.02 nF | 160 / 195 ns |
| VBPC | 5627 ohm (4532 tt) | 41.8 ohm | 5.44 MOhm | 1.7 fF | 32 pF + 2 pF | 154 / 191 ns |
| VREF | buffer 83 ohm (1/gm) | 8.35 ohm | 87.7 kOhm (the buffer scaled) | 4.2 fF + the column's 1.0 pF | 0.98 nF | 85 ns |
| RST_H | 822 ohm | 41.8 ohm | 829 kOhm | 1.7 fF | 6.4 pF | 5.4 ns |
| CLK_H | 55 ohm | 41.8 ohm | 92.9 kOhm | 1.7 fF | 51.6 pF | 3.9 ns |
| INJ_H / INJ_HB | 8.1 kOhm | 41.8 ohm | 7.8 MOhm | 1.7 fF | 2.7 / 2.2 pF | 22 / 18 ns |
| RST (VBOOST) | 475 ohm | 2.37 kOhm | 5.46 MOhm x 1920 pixels | 1.5 fF | 3.9 pF | 6.5 ns |
| TX | 580 ohm | 2.37 kOhm | 5.66 MOhm | 1.5 fF | 5.0 pF | 8.8 ns |
| RS | 494 ohm | 2.37 kOhm | 5.50 MOhm | 1.5 fF | 14.6 pF | 24.5 ns |

The bias lines' time constants stay within 0.2 us at the last column at every corner (ss_hot 196 ns
the longest), so a row's kicks recover within 0.2 us, as the per-column low-passes they replace
(2.4). The masters' gate capacitance (the columns' gates on each line at tt: VBN 2.89, VBNL 0.387,
VBNC 0.081, VBP 0.683, VBPC 0.031 pF a column, RST_H 5.0 and CLK_H 52 fF; from an .ac of the column
at 100 kHz, 2026-12-24) sets the whole line. A master's noise on its line is about gamma kT/C of
the whole line, whatever its gm, so a faster line costs power, not noise. The edge's static power
is 17.1 uW a column at tt (column bench, power_edge_uW; the per-column bias it replaces drew 13 uW).

The shared control lines arrive slower than the column's own shifters drove them (about 2 ns into
100 fF): at the last column RST_H 8 ns, CLK_H 8.5 ns, TX 25 ns, RS 80 ns (10-90 %, tt). A second stage
after each shifter, tried first, cost the column bench a further tenth of its time; CLK_H keeps two
(below).

#### VREF: one net in the core, and its decoupling

The architecture's row-noise budget suggests the OTA's reference input filtered apart from the stiff
line that F7 holds to at gain 8. Weighed first, on the column's transfers from VREF to the two
samples (the extracted core at tt, the split tried on the schematic core; 5 nV/rtHz through a
first-order buffer): with one net, 7.9 uV at 1 MHz of buffer bandwidth, 10.9 uV at 3 MHz, 14.1 uV at
10 MHz; split, with the OTA's input filtered to 1 to 10 kHz, 4.3 to 7.0 uV. The split would take a
new port and net in the drawn core (layout/core.py, its LVS and the planted layout fault) and a
filtered reference whose capacitor a slice cannot hold: the input pair's gate charge kicks its own
reference as the tail moves. Not split: one net, with the buffer's bandwidth stated at 2.0 MHz, gives
8.6 to 10.0 uV over the corners against the 12 uV of the budget.

| failure | cause | fix |
|---|---|---|
| Stability 54.28 deg at ff_hot, -40 C (CDS reset closed, unity feedback) with 0.3 pF of cap_cmim a column on VREF (`signoff sim signoff/melcor.toml loop --corner ff_hot --samples 0`, 2026-12-24; 60.63 with the old 960 ohm and 2 pF) | every column's loop moves the shared line alike, so a column sees the line's impedance times 960: about 27 kOhm at the loop's 18 MHz crossover against 0.32 pF, and VREF follows the tail through the input pair's gate | 0.3 pF of cap_cmim over 0.7 pF of hv NMOS gate (six 2.5 um fingers, inverted at 1.2 V) in the same 11 x 20 um: 61.60 deg. Tried on copies of that deck: 0.5 and 1.0 pF more at OUT, 56.4 and 58.5 deg; a buffer of 1 ohm on a line of 0.5 ohm, 60.5 deg, which no 11.5 mm line gives; 1.08 pF of MIM, 60.6 deg, which no slice holds |
| The first reference buffer, a closed loop of one pole (A0 1e4, 2 MHz, 20 ohm outside the loop), rang with the line: the settle bench's VREF stood 1.7 mV low before the flip at tt | its rising output impedance is an inductance, 20 ohm / (2 pi 2 MHz) = 1.6 uH, against the whole line's 0.96 nF: 4.1 MHz, Q 1.4 | a load-compensated transconductor (1/gm 83 ohm): the line's capacitance is its compensation, first order, 2.0 MHz, no peaking |

With it the settle bench at tt returns 98.3 fC a column to the line at the flip (960 columns: 94 pC),
VREF moves 46 mV and recovers with 85 ns (106.6 fC and 16.3 mV with the old 960 ohm and 2 pF, 2.13).

#### Random and row noise

The noise bench (benches/noise.sp) runs the edge's blocks on their whole lines (edge_lines: 960
columns' or 1920 pixels' gates, wire and decoupling at the far end, each element with its own noise,
the line's metal too), and drives each of the column's ports from its line's far end through a
noiseless unity VCVS: the line's noise arrives as the whole line makes it, and the column's own noise
sees the stiff line that 960 columns' capacitance makes (a share's resistor would make it 960 times
too soft). Each source enters both samples through the column and is weighted from its own strobe
and reset densities as any other (melcor.noise; the line sources' transfers keep one sign from DC to
the CDS band: VBNL 1.62 and 1.62, VREF 1.16 and 1.12, VDDA 0.097 and 0.052 V/V to strobe and reset
sample at 10 kHz, tt). melcor.noise gives each source to the row part (ROW_GROUPS: the edge's blocks
and line metal, IREF's and the supplies' noise sources) or the random part (the column's own and the
ADC's kT/C), and prints part_row_*_uV, row_uV, random_uV and hg_uV, the total. The column is read in
imaging: injection off (the old deck had it on, its VINJ line's 1 kOhm noisy). Each figure is one run
of `signoff sim signoff/melcor.toml noise --corner C --samples 0`, 2026-12-24 (uV rms, pixel-referred):

| corner | hg (total) | random | row | VREF | bias lines | IREF | supplies | row driver | controls |
|---|---|---|---|---|---|---|---|---|---|
| tt | 173.45 | 154.62 | 78.61 | 9.55 | 6.69 | 0.45 | 77.74 | 0.74 | 0.02 |
| ss_cold | 147.87 | 130.26 | 69.98 | 9.61 | 5.29 | 0.30 | 69.11 | 0.64 | 0.02 |
| ss_hot | 189.70 | 177.07 | 68.06 | 8.62 | 7.63 | 0.53 | 67.07 | 0.73 | 0.03 |
| sf_cold | 160.63 | 138.27 | 81.75 | 9.99 | 5.57 | 0.34 | 80.94 | 0.68 | 0.02 |
| ff_hot | 216.72 | 197.23 | 89.83 | 9.42 | 8.36 | 0.69 | 88.93 | 0.85 | 0.03 |
| budget | | | 20 | 12 | 10 | 5 | 5 | 5 | |

Against the last CI (README): noise_hg 216.72 uV at ff_hot against 216.41, 173.45 at tt against
172.41. The bias generator's 77 uV (tt) left the random part; the supplies' noise came in.

The supplies set the row part. VDDA's 50 nV/rtHz reaches FD through its coupling (both samples
alike, 0.093 V/V up to 1 MHz) and the rest through the reset sample: at ff_hot the VDDA part
accumulates 6.3 uV up to 1 MHz, 14.3 uV to 10 MHz, 35.5 uV to 100 MHz and 88.9 uV to 1 GHz; the strobe
alone carries 12.7 uV, the reset sample alone 88.0 uV. Above the OTA's bandwidth the probe's
(Cp/Cin) VG takes Cp's far side as still, while the tail follows VDDA there; the charge frozen on VG
can change only through the CDS reset switch (22 kOhm), so the sampled part above about 7 MHz is
overstated: the estimate is conservative there, as for every source. Even the part below 1 MHz
(6.3 uV) exceeds the 5 uV of the budget: the pixel's own supply rejection, not the edge, sets it.

| attempt | change | row_uV at tt | its largest part |
|---|---|---|---|
| 1 | the first deck: supplies stiff with white 50 nV/rtHz to 1 GHz, VREF's two-pole buffer (20 ohm, 2 MHz) | 135.70 | supplies 135.16 |
| 2 | supplies behind the testbed's network (0.5 ohm, 1 nF) | 78.66 | supplies 77.74 |
| 3 | VREF's buffer load-compensated (83 ohm, 2.0 MHz), the column's decoupling 1.0 pF | 78.61 (89.83 at ff_hot) | supplies 77.74 (88.93) |

row_noise is missed (signoff/pending, melcor:spec:row_noise). The shared elements the edge designs
meet their budgets at every corner: VREF 8.6 to 10.0 uV against 12, the bias lines 5.3 to 8.4 against
10 (VBNL's master the largest, 5.6 uV at tt), IREF 0.3 to 0.7 against 5, the row driver 0.6 to 0.9
against 5; together 11.0 to 12.6 uV.

#### The locked rows after the split

Each figure is one run of `signoff sim signoff/melcor.toml BENCH --corner C --samples 0 -j 1` (and
`signoff sim signoff/core.toml core_settle ...`), 2026-12-24, at tt and at the corner where the row
binds in README's results table, against that table (the last CI, commit fd1eab6):

| row | bench, corner | after the split | last CI |
|---|---|---|---|
| noise_hg | noise, ff_hot / tt | 216.72 / 173.45 uV | 216.41 (ff_hot) |
| gain_ratio | ratio, sf_cold / tt | 7.9858 / 7.9847 | 7.9901 (worst, sf_cold) |
| settling_hg | settle, ss_hot / tt | 0.0011631 / 0.00027776 % | 0.0016349 (ss_hot) |
| inl_lg | inl, ff_hot / tt | 0.14518 / 0.11354 % FS | 0.14386 (ff_hot) |
| no_clip, decision | ramp, tt | 0, 0 | 0, 0 |
| decision_mismatch | decide, tt, 30 samples | mean -10.75, sigma 2.00, mean - 3 sigma -16.75 mV | -13.11 (3 sigma edge) |
| inject_ratio | inject, sf_cold / tt | 0.011775 / 0.13879 % | 0.2263 (sf_cold) |
| power | column, tt | 149.47 uW (the column 132.39, its edge share 17.09) | 146.06 |
| column_tt | column, tt | 0.022348 % FS | 0.025191 |
| column | column, ss_hot at 3.0 / 3.6 V | 0.049401 / 0.055713 % FS | 0.058875 (ss_hot, 3.6 V) |
| stability | loop, ff_hot at -40 / 125 C | 61.60 / 63.53 deg | 60.63 (ff_hot, -40 C) |
| stability | loop, tt / ss_cold / sf_cold at -40 C | 63.44 / 65.60 / 63.11 deg | - |
| model_agree | model, tt | 0.117 mV | 0.933 |
| model_dr | model, ff_hot / tt | 71.157 / 73.091 dB | 71.169 (ff_hot) |
| core_settling_hg | core_settle, tt / ff_hot | 0.00081 / 0.00174 % | 0.00081 / 0.0019 (2.14) |

The trip point moved about 6 mV down at tt (-11.09 mV nominal with CLK_H's first, one-stage driver,
against -4.94): a run of that deck with CLK_H's share near zero read -8.67 mV, one with VREF's share
near zero -6.91 mV (copies of the deck, ngspice, 2026-12-24). The comparator's clock edges now move VREF by about 3 mV through the OTA's input pair
(the share is 87.7 kOhm against the column's 1.0 pF), recovering by clock 45: the settle bench's VREF
stands 3 mV low at clock 38.5, so vref_residue_uV (VREF at the strobe less VREF before the flip)
reads 2902 uV at tt, and the ratio bench's clock-39 sample no longer stands exactly for a gain-1
strobe: range_step_mV 3.51 at tt against -0.13. The planted fault model_vth_on_vref, its patch
rewritten for the new column, is still caught: model_agree 262.42 mV at tt (a copy of the project with
the patch, `signoff sim signoff/melcor.toml model --corner tt --samples 0`, 2026-12-24).

#### Run time

CPU seconds (user, /usr/bin/time of the whole command), each pair of runs side by side on this
machine, the old commit (3f45249) in a copy of the project:

| bench, runs | before | after | |
|---|---|---|---|
| column, tt at three VDDA | 94.9 | 144.8 | +53 % |
| ratio, tt | 18.2 | 23.6 | +30 % |
| settle, tt | 11.8 | 16.5 | +40 % |
| inl, tt | 77.9 | 117.6 | +51 % |
| ramp, tt | 108.6 | 170.9 | +57 % |
| inject, tt | 98.0 | 149.0 | +52 % |
| decide, tt | 37.5 | 48.7 | +30 % |
| noise, tt | 8.0 | 10.4 | +29 % |
| loop, a run | 4.2 | 9.6 | +128 % |
| core_settle, a run | 5.8 | 6.9 | +18 % |
| model, tt | failed (below) | 197.6 | |

The runs of the design as committed (CLK_H by two stages), each command alone beside the decide
bench's 30 samples: column tt 143.7 (three runs), ratio tt and sf_cold 42.7, settle tt and ss_hot
30.3, inl tt and ff_hot 233.7, ramp tt 161.3, inject tt and sf_cold 327.6, decide's 30 samples 1452
(48.4 a run), noise at five corners 37.3, loop at eight 58.2, core_settle tt and ff_hot 10.9, model
tt 191.5 CPU seconds: the second stage on CLK_H did not move them beyond the machine's spread.

The split makes the benches 30 to 57 % slower, not a few percent. The edge's blocks add 27 PSP devices
to a column bench's 140 (15 in the bias generator; one shifter and one driver stage a line, where the
column had seven shifters), so an iteration costs 17 % more, and their edges, which now reach the
column through the shares in 5 to 80 ns, take 19 % more time points and 24 % more iterations (the
column deck at tt alone: 48,497 iterations and 10,335 points against 39,223 and 8,702). Of the
variants tried on that deck at 26 us, a second driver stage on every line cost 8 % more iterations,
the transistor RST path 10 % against the old behavioural one, and loading the drivers with their
whole lines changed nothing. Open: the CI budget with these benches.

| failure | cause | fix |
|---|---|---|
| The model bench at the old commit stopped: "the dark row forced to gain 8 came out at gain 1" (`signoff sim signoff/melcor.toml model --corner tt --samples 0`, 2026-12-24, a copy of commit 3f45249) | melcor.model inlines each bench library file, but not the files that one includes: the testbed's include of benches/lib/sequencer.spice kept the cosimulation image's $ROOT path, which only signoff replaces | melcor.model inlines bench library files within bench library files the same way (_library); it runs again, model_agree 0.121 mV at tt |
| decide's 30 mismatch samples at tt with CLK_H driven by one stage (153 ohm at ss_hot): sample 16 stopped with "timestep too small" at 3.656 us, the warm-up row's first decision; the other 29 read mean -10.99 mV, sigma 2.10 (`signoff sim signoff/melcor.toml decide --corner tt -j 2`, 2026-12-24) | a column's share of that clock line, 187 kOhm, let the comparator's regeneration kick its own clock above VDDA while it still rose, and the down-shifter flipped under the slow comparator output; that sample's deck passes with CLK_H's driver at 50 or 20 ohm, or with chgtol 1e-16 (copies of the deck, ngspice) | CLK_H by two stages, 55 ohm at ss_hot (8.5 ns at the last column at tt): all 30 samples run, mean - 3 sigma -16.75 mV |
| core_settle read 100 % (OUT 0.3 V below VREF): its operating point failed on a floating VINJ_SET and became a transient one | supplies.spice carried the injection level's resistor, whose source only the testbed's decks define | VINJ's bench network back in benches/lib/testbed.spice |

### 2.20 Banding: a bright half of the row

A share makes every column do what this one does, so it shows a uniform shift, which the dark rows
remove. The pattern comes from a row that is not uniform: benches/banding.sp runs two columns, each
standing for half of a row of 960 on every shared line. The edge's blocks drive the node that both
columns load through their resistance times 480 (edge_columns=480, row_pixels=960 in
benches/lib/edge.spice), and each column adds its own share of the line beyond it. The victim reads
dark rows at gain 8; the other column reads dark (row 1), the full scale (row 2: 820 mV of level, a
column step of 0.90 V at tt) and dark again (row 3, the row after a bright one). A second pair on its
own edge, supplies, bias current and reference lines reads dark in every row: the null run, in the same
transient, so that both pairs see the same time steps. Each column has its own sequencer (its own
decision and gain switches); one Icarus image serves a whole ngspice run, so the four run in one
module (rtl/seq_columns_cosim.sv), column 0's common lines driving both edges.

The victim's sample is OUT at the clock-60 strobe, referred to the pixel by the nominal high gain of 8.
A row's shift is its sample less the sample of row 1. banding_uV is the largest difference between
the two pairs' shifts in the same row: what the bright column makes. shift_uV and null_uV are the
largest shifts of each pair alone: about 1 mV in both, the bench photodiode's own emission in the
first dark rows after the warm-up row (2.16), which the null pair cancels. In row 1, where both pairs
are dark, the two victims read the same to the last digit. The bench fails, printing no figure, if a
victim is not at gain 8, the bright column not at gain 1 in its bright row, or its step short of 0.8 V.
reltol 1e-4 and chgtol 1e-16.

Each figure is one run of `signoff sim signoff/melcor.toml banding --corner C --samples 0`
(2026-12-24; `make banding-corners` runs all five), uV at the pixel:

| corner | banding_uV | bright in the same row | bright in the row before | CPU s |
|---|---|---|---|---|
| tt | 4.75 | 0.13 | 4.75 | 424 |
| ss_cold | 5.63 | 0.13 | 5.63 | 434 (mean of four) |
| ss_hot | 4.00 | 2.13 | 4.00 | 434 (mean of four) |
| sf_cold | 6.25 | 0.38 | 6.25 | 434 (mean of four) |
| ff_hot | 1.38 | 1.38 | 1.25 | 434 (mean of four) |

Every corner is far inside the 20 uV of the row (banding, the project's own row). The row after a
bright one carries most of it: the bright column's load and folding sinks kick the NMOS lines (VBN,
VBNL, VBNC) as its column swings 0.9 V, and those lines recover through the edge's masters; with slow
NMOS (sf_cold, ss_cold) they recover slowest. CI runs the row at sf_cold, the largest; the others are
the make target's. In the same row, the bright column's missing flip (it stays at gain 1) changes
VREF's flip charge by one column in two, which the victim reads as at most 2.1 uV (ss_hot). A first
version on the edge before its final drivers read 6.6 to 10.0 uV, ss_hot the largest.

| failure | cause | fix |
|---|---|---|
| The first deck ran each column's sequencer as its own d_cosim instance: three of four reported "mismatched XSPICE/co-simulator input counts: 7/0" and never ran | Icarus refuses a second simulation in one process ("This VVP simulation has already run and can not be reused") | one module with the four sequencers (rtl/seq_columns_cosim.sv) behind one d_cosim instance; benches/lib/clock.spice holds the clock and the bridges' models that it shares with benches/lib/sequencer.spice |

## 3 Speed

### 3.1 First runs

These are benchmarks, not timed tests, measured on this project's 8-core machine on 2026-12-23.

| what | figure | run |
|---|---|---|
| CPU time of one simulated row at tt | 9.2 s (64.4 s for the seven rows of benches/column.sp) against a 10 s budget | the column deck that `make` leaves in build/signoff/melcor.sim.column/spec/column/tt, rerun alone with ngspice |
| `signoff run signoff/melcor.toml`, wall time | 23 min: 1352 s for the rows, 40 s for the planted fault | the full run of the results table in README.md |
| `bash .ci/run` on a clean clone with an empty HOME, wall time | 29.6 min (225 min of CPU): 1722 s for the rows, 53 s for the planted fault | the first clean-clone run, 2026-12-23 |
| the same, after the decide bench gained its dark row | 32.4 min: 1886 s for the rows, 52 s for the planted fault | the clean-clone run of the results table in README.md |

The mismatch runs dominate: 150 ratio runs of three rows and 30 decide runs of seven. A machine with
two cores would take about four times as long, which is still inside CI's time limit but far past its
30-minute aim.

### 3.2 Fewer timepoints a row

One PSP evaluation a device and a Newton iteration costs about 12 us, and a transient row evaluates
about 140 MOS devices some 6,000 times, so a row cost 19 s of CPU (the three-row ratio deck, 58 s alone
at tt). Three changes cut the timepoints a row from about 4,900 to about 1,700:

| change | reason | effect |
|---|---|---|
| reltol 1e-3 (was 1e-4), `tran 10n T 0 20n` (was `2n T 0 5n`) | at reltol 1e-4 the step was set by the truncation error, and in the quiet clocks by the 5 ns limit | ratio deck 14,794 to 8,236 timepoints |
| sine bench clock with one breakpoint a cycle (VMARK), for a pulse with four | every breakpoint restarts the step at a tenth of the gap; the bridge still sees each rising edge at the same instant, 0.5 ns after the crossing (exponent-flag edges agree with the pulse clock's within 0.1 ns) | 8,236 to 5,194 timepoints; 30.7 s alone for the ratio deck |
| one sg13_lv inverter a switch line for two | the sequencer's output cell; the complement is taken in the digital domain | 14 fewer devices |

A digital clock (d_osc) would have removed the clock's breakpoints entirely, but d_cosim then reports
time reversal in its Icarus shim whenever ngspice rejects a step that spanned a clock event, so it was
not used.

Both settings were run on every transient bench at tt, once with the old and once with the new
reltol and step limit (pulse clock, 2026-12-23, the seven benches side by side on 8 cores):

| bench | old figure | new figure | moved | tenth of margin | CPU s old / new |
|---|---|---|---|---|---|
| column (err_pct_fs, tt) | 0.019409 | 0.019365 | 0.00004 | 0.098 | 479 / 278 (three runs) |
| ratio (gain_ratio) | 7.9859 | 7.9862 | 0.0003 | 0.0104 | 82 / 46 |
| settle (err_pct) | 0.000140 | 0.000137 | 0.000003 | 0.0100 | 54 / 30 |
| inl (inl_pct_fs) | 0.08728 | 0.08807 | 0.0008 | 0.087 | 372 / 207 |
| ramp (clipped, wrong) | 0, 0 | 0, 0 | 0 | - | 332 / 177 |
| inject (ratio_err_pct) | 0.1170 | 0.1167 | 0.0003 | 0.037 | 257 / 143 |
| decide (trip_err_mV) | -7.74 | -9.67 | 1.93 | 0.88 | 194 / 106 |

The decide bench's trip error moved by more than a tenth of its margin, through the old bench
photodiode's dark step, which did not converge in reltol (4.9, 5.4, 6.0 and 7.2 mV at reltol 1e-5,
1e-4, 3e-4 and 1e-3), while the trip error itself held at -7.7 mV from 1e-4 down. That photodiode is
replaced by the pinned one (2.8); with it the decide bench reads -7.63 / -7.58 mV at reltol 1e-4 /
1e-3 at tt (3.3).


### 3.3 Solver settings and rows against the CI budget

PSP evaluation is three quarters of a run's CPU time (`perf record` of the ratio deck at tt: the
psp103 model 55 %, its libm calls 18 %, Icarus and the bridges under 0.3 %), so a run costs its
Newton iterations times the 137 MOS devices of the column. Changes of this round, each figure from
one `signoff sim signoff/melcor.toml BENCH --corner C --samples 0` run or its deck rerun with ngspice
(2026-12-23):

| change | both runs | moved | tenth of margin | CPU s before / after |
|---|---|---|---|---|
| ratio levels 10 and 40 mV (were 20 and 80), off the comparator's balance | gain_ratio 7.9863 / 7.9863 (tt, reltol 1e-4) | 0 | 0.011 | - |
| ratio at reltol 1e-3 (was 1e-4), run ending after the second strobe | 7.98815 / 7.99411 (ss_hot); 7.9863 / 7.98675 (tt); 7.98406 / 7.9846 (ff_hot) | 0.006 | 0.0097 | 51 / 32 (tt, 32,392 / 18,638 iterations) |
| chgtol 3e-14 on the ratio deck, tried and not kept | 7.98815 / 7.9772 (ss_hot, with reltol 1e-3) | 0.011 | 0.0097 | - |
| inl at reltol 1e-3 (was 1e-4 with chgtol 1e-16) | inl_pct_fs 0.115 / 0.124 (tt), 0.102 / 0.111 (ss_hot), 0.145 / 0.154 (ff_hot) | 0.009 | 0.085 | 240 / 177 (tt) |
| ramp at reltol 1e-3 (was 1e-4 with chgtol 1e-16) | clipped 0 / 0, wrong 0 / 0, g8_dev_mV 0.039 / 0.105 (tt) | 0.07 mV | 0.1 mV | 273 / 229 (tt) |
| column at reltol 1e-3 (was 1e-4 with chgtol 1e-16) | err_pct_fs 0.0237269 / 0.0237262 (tt, VDDA 3.3 V) | 0.0000007 | 0.098 | 203 / 71 |
| decide: five bisection rows from a 13 mV step (were six from 17.5 mV), reach 70 +- 25.2 mV, the final level within 0.81 mV of the trip; run ends after the last update | trip_err_mV -6.01 (8 rows) / -7.63 (7 rows), both reltol 1e-4 with chgtol 1e-16 (tt) | 1.6 | 1.8 | 204 / 242 (the machine was loaded) |
| decide at reltol 1e-3 | -7.63 / -7.58 (tt, 7 rows) | 0.05 | 1.8 | 242 / 75 |

The decide bench's move with its rows is larger than its reltol move: the bisection reads the trip
to within 0.55 mV (8 rows) or 0.81 mV (7 rows), and the rows before the last differ in level, so the
bench photodiode's start charge drained into different rows (2.10; the lit benches start emptied since 2.16). inject keeps reltol 1e-4
(0.56 % at sf_cold at 1e-3 with an earlier photodiode).

A bench photodiode that starts emptied in the decide bench (as in inject) was tried and not kept:
with no charge in the diode the lit rows after the two dark rows transferred nothing at some levels
(column steps of 1 mV at 90 mV of level) and the trip error read -24.5 mV, the same lack of transfer
as 2.8's "No transfer at all for small charges", which the 1.5 fC start charge worked round. The
photodiode of 2.16 transfers small charges from an emptied start, and every lit bench starts emptied.

The CPU seconds of every bench of the clean-clone CI run are printed at the end of `signoff run`
(`python3 -m melcor.runtime build/signoff/melcor/spec`: wall seconds of each run, ngspice on one
thread, as many runs at once as cores) and the table of the last run is in docs/review.md.

### 3.4 The extracted core's fingers joined

Magic extracts every finger of a kit PCell as a device of its own, so the core's netlist gave ngspice
118 MOS devices where the drawn core has 30 (the input pair alone 24 fingers, each sink 17), and the
PSP model is evaluated once a device at every Newton iteration. `make extracted` takes Magic's
netlist (`signoff extract signoff/core.toml core`) and joins the fingers of one model, gate, bulk,
drain/source pair, length and finger width into one device with ng fingers, w and the junction areas
and perimeters summed (melcor/merge.py, tests/test_merge.py); every capacitor is kept as Magic wrote
it. signoff/melcor.toml simulates that netlist (`extracted =`, which signoff matches against the
schematic by LVS and whose capacitance it compares with Magic's); signoff/core.toml keeps Magic's
netlist as it stands. Each figure is one run on 2026-12-23:

| run | fingers apart (Magic's netlist) | fingers joined |
|---|---|---|
| ratio at tt, the CI deck rerun by hand with `rusage all` (before the VBNL line) | gain_ratio 7.98627; 27.6 s; 4,466 timepoints, 15,936 iterations, load 21.8 s | gain_ratio 7.98642; 14.1 s; 4,552 timepoints, 16,265 iterations, load 10.7 s |
| 31 ratio runs at tt on 8 cores (`signoff sim signoff/melcor.toml ratio --corner tt`) | - | 16.5 s a run (melcor.runtime), 520 CPU s in all; gain_ratio_mismatch 7.9647 |
| clean-clone `bash .ci/run` | 220.9 CPU-minutes (commit 453a01c) | 94.5 CPU-minutes, 743 s on 8 cores (commit 2ec99b1); 85.9 CPU-minutes, 682 s (commit 1a694ee) |

The ratio moved 0.00015 against a tenth of its margin of 0.0106. The LVS of the joined netlist matches
("Circuits match uniquely", build/signoff/melcor.sim.ratio/cells/core/netgen.log).

| failure | cause | fix |
|---|---|---|
| The ratio deck without its warm-up row (levels 10 and 40 mV in rows 0 and 1, run ending at 12.45 us), tried to cut a third of its 155 runs: with the lit benches' 1.5 fC start charge the first row came out clipped (gain_ratio 0.9998); with the photodiode emptied (1 aC) the first row's column step read 1.368 V (gain_ratio 1.0029), at tt (`signoff sim signoff/melcor.toml ratio --corner tt --samples 0`, 2026-12-23) | not traced: the first row after the operating point does not read as a row (its reset sample stands 1.37 V above its signal sample); the warm-up row gives every judged row a row before it | not kept; the warm-up row stays, and the joined fingers alone bring CI under its budget |

Seconds a run and runs a row in the clean-clone CI run of 2026-12-23 (commit 2ec99b1; wall seconds of
each run as melcor.runtime reads them, one ngspice thread a run, eight runs at once; the same table
with the core configuration is in docs/review.md):

| bench | rows it serves | runs | seconds a run, mean | minutes in all |
|---|---|---|---|---|
| ratio | gain_ratio (5 corners), gain_ratio_mismatch (30 samples at each of 5 corners) | 5 + 150 | 16.5 | 42.6 |
| decide | decision_mismatch (30 samples at tt) | 30 | 36.0 | 18.0 |
| ramp | no_clip, decision (5 corners) | 5 | 121.2 | 10.1 |
| inl | inl_lg, inl_lg_stretch (5 corners) | 5 | 87.3 | 7.3 |
| inject | inject_ratio (5 corners) | 5 | 82.6 | 6.9 |
| column | power, column_tt (tt), column (5 corners at VDDA 3.0 and 3.6 V) | 1 + 10 | 28.6 | 5.2 |
| settle | settling_hg (5 corners) | 5 | 11.2 | 0.9 |
| noise | noise_hg, noise_hg_stretch (5 corners) | 5 | 6.1 | 0.5 |
| loop | stability (5 corners at -40 and 125 C) | 10 | 2.7 | 0.4 |
| core_settle (signoff/core.toml) | core_settling_hg (4 corners) | 4 | 4.6 | 0.3 |

### 3.5 The ratio and the decision on the core

Since 2.18 the rows gain_ratio, gain_ratio_mismatch and decision_mismatch read short benches of the
core: 5.9 to 6.2 s of ngspice a ratio run (two rows, 93 PSP devices, about 1,800 timepoints and 8,400
Newton iterations at tt) against the whole column's 13.8 s (three rows, 137 devices, 3,700 and
16,100), and 12.7 to 13.8 s a decide run (five rows) against 32.6 s (seven rows), each measured alone
on 2026-12-24. The estimate of CI falls from 92.4 to about 61 CPU-minutes (2.18), at the 60-minute
limit, not clearly under it.

### 3.6 The long column benches against their numerical floor

The benches of the whole column (ramp, inject, inl, column, model) measured on 2026-12-24, each alone
and one ngspice at a time: `/usr/bin/time -f "%U %S %e" signoff sim signoff/melcor.toml BENCH --corner
C --samples 0 -j 1` (the column at a corner runs at its own VDDA, 3.0 and 3.6 V; `--at vdd=3.0` runs
one), and each run's deck rerun by hand with ngspice from its run folder with `rusage all` after
`tran` for the statistics. A bench's numerical floor is how far each figure it prints moves when the
deck runs at reltol 1e-4 (the inject deck, which runs at 1e-4: at 1e-5) or at half its largest step
(`tran 10n T 0 10n`); a change is kept when every printed figure moves no more than the larger of the
two, at tt and at the bench's slowest corner. The machine was shared with other runs: one deck's CPU
seconds varied by up to 35 % between runs (the column deck at tt: 30.1 to 41.5 s for the same 38,073
Newton iterations), so the tables give the transient's Newton iterations, which repeat to the last
one, beside the seconds. The measurements before the edge split of 2.19 are on commit 9077130
(219f4c8 with the model bench's nested includes inlined as in 2.17); the model's tolerance and the
inl and column decks' ends were measured again after it.

CPU seconds of the benches before any change (user + system, one bench at a time; the column's three
runs a corner together, of which CI runs the two VDDA ends at the corners other than tt):

| bench | tt | ss_cold | ss_hot | sf_cold | ff_hot |
|---|---|---|---|---|---|
| column (3 runs) | 96.5 | 131.9 | 122.5 | 150.9 | 105.2 |
| inl | 84.8 | 96.1 | 74.8 | 101.1 | 69.4 |
| inject | 97.4 | 118.4 | 90.5 | 125.7 | 93.6 |
| ramp | 103.9 | 143.1 | 90.0 | 131.7 | 128.4 |
| model | 148.2 | 48.8 | 44.5 | 48.8 | 44.6 |

Where the time goes (each deck at tt, rerun with `rusage all`; matrix load is the PSP devices'
evaluation):

| deck | rows | timepoints accepted / rejected | Newton iterations | analysis s (matrix load) |
|---|---|---|---|---|
| column | 7 | 8,702 / 1,961 | 38,073 | 32.9 (28.3) |
| inl | 18 | 20,619 / 4,359 | 89,191 | 92.4 (79.9) |
| ramp | 23 | 28,743 / 6,565 | 126,089 | 87.9 (75.0) |
| inject (reltol 1e-4) | 11 | 25,229 / 7,589 | 111,435 | 93.6 (79.8) |
| model: core | - | 8,222 / 1,677 | 35,221 | 22.9 (20.4) |
| model: dark | 3 | 3,654 / 814 | 15,956 | 15.7 (13.6) |
| model: ramp (tt only) | 20 | 24,252 / 5,429 | 106,176 | 85.1 (72.6) |

- A row of the column deck takes 1,262 accepted timepoints (rows 1 to 6 at tt): 30 % in the 46 clocks
  where no sequencer output moves, 8 points each (the clock's mark restarts the step at 2 ns, then 4,
  8, 16 and 20 ns); 19 % at the comparator's clocks 36 to 38; 17 % at clocks 16, 17 and 22 (CDS reset
  opens, TX); 13 % at clocks 60 to 63 (select off, G1 closes); 12 % at clocks 0 to 2 (pixel reset,
  select, CDS reset); 6 % at clocks 39 and 40 (the gain flip); 3 % at clock 8. The quiet clocks'
  points converge in about 2.6 Newton iterations, the moving clocks' in 4.5 to 5.5.
- At a moving clock the mark sits 0.5 ns after the crossing; d_cosim gives its outputs 1 ns later and
  the bridge ramps them over 1 ns; the ramp's end restarts the step at about 30 ps, and the output
  cells and up-shifters then take 40 to 50 points of 20 to 50 ps. Where a direct and an inverted line
  switch at one clock, the inverted line's 1 ps d_inverter delay puts two breakpoints 1 ps apart (33
  in the column run, about five points each).
- Every rejected timepoint fails the truncation-error test: with itl4=30 (10 before) the column run is
  the same to the last digit, so no step fails to converge.
- The operating point takes 1,150 Newton iterations of dynamic gmin stepping (3 % of the column run).
- ngspice takes trtol 1 in a deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"),
  whatever .option trtol says; `set xtrtol=N` before the analysis sets it.
- Between the moving clocks the 20 ns largest step, not the truncation error, sets the step, and the
  figures read its accuracy there: at 40 ns the dark rows' steps move 53 to 78 uV.

Kept:

| change | figures before / after | floor | Newton iterations before / after | CPU s before / after |
|---|---|---|---|---|
| inl, ramp, inject, column and the model's dark and ramp decks end 10 ns after the strobe (clock 60) of their last row, not at the row's end | the same to the last printed digit: inl, ramp and inject at all five corners, the column at tt | - | inl 89,191 / 88,727 (tt), 91,168 / 90,712 (sf_cold); ramp 126,089 / 125,613 (tt), 126,028 / 125,568 (ss_cold); inject 111,435 / 109,330 (tt), 110,329 / 108,256 (ss_cold); column 38,073 / 37,605 (tt); after 2.19: inl 121,887 / 121,297, column 50,236 / 49,597 (tt, figures the same) | see below |
| the model's dark and ramp decks at `set xtrtol=2` | agree_mV 0.933 / 0.934 (tt); sf_slope, offset1_mV, offset8_mV and the other figures unchanged at tt, ss_cold and sf_cold; after 2.19: agree_mV 0.112 / 0.118 (floor 0.037), the other figures unchanged at tt and ss_cold | agree_mV 0.024, offset8_mV 0.016 (tt), 0.025 (ss_cold), 0.03 (sf_cold) | dark 15,956 / 14,221 (tt), 16,037 / 13,657 (ss_cold), 16,208 / 14,357 (sf_cold); ramp 106,176 / 92,993 (tt); after 2.19: dark 19,929 / 17,476 (tt), 19,841 / 16,991 (ss_cold), ramp 138,759 / 119,406 (tt) | see below |

CPU seconds a run before / after both changes (user + system of `signoff sim ... -j 1`, each pair run
one after the other, commit 9077130 against 1bb4ce7, before 2.19; the column's deck after 2.19, rerun
by hand):

| bench | corner | CPU s before / after | Newton iterations before / after |
|---|---|---|---|
| inl | tt | 73.8 / 84.6 | 89,191 / 88,727 |
| inl | sf_cold | 89.5 / 87.8 | 91,168 / 90,712 |
| ramp | tt | 120.0 / 101.9 | 126,089 / 125,613 |
| ramp | ss_cold | 130.9 / 136.1 | 126,028 / 125,568 |
| inject | tt | 89.5 / 80.0 | 111,435 / 109,330 |
| inject | ss_cold | 92.6 / 86.7 | 110,329 / 108,256 |
| model | tt | 101.8 / 109.4 | core 35,221 both; dark 15,956 / 13,313; ramp 106,176 / 92,580 |
| model | ss_cold | 44.8 / 45.9 | core 36,131 both; dark 16,037 / 12,802 |
| column | tt, VDDA 3.3 V | 43.1 / 47.8 | 50,236 / 49,597 |

The machine's spread is larger than the changes; by their iterations they save 0.5 % of an inl run,
0.4 % of a ramp run, 1.9 % of an inject run, 1.3 % of a column run, 10 % of the model's run at tt and
6 % at the other corners: with the last CI run's seconds (docs/review.md) about 40 s of CPU, 0.7
CPU-minutes.

Tried and not kept (figure moves against the floor at the same corner; every run of 2026-12-24 before
2.19):

| change | Newton iterations | what moved past its floor |
|---|---|---|
| `set xtrtol=7` (SPICE's own trtol), column at tt | 38,073 to 26,929 | the 400 and 820 mV rows' steps by +17.3 and -15.3 mV (floor 0.21 mV): the photodiode's transfer |
| `set xtrtol=2`, column, inl, ramp, inject | column -12 %, inl -12 %, ramp -12 %, inject -14 % (tt) | within the floor for the column and inl at tt; over for the column at sf_cold, VDDA 3.0 V (swing_V +0.50 mV against 0.14, err_pct_fs +0.000069 against 0.000056), ramp at tt (swing_V +0.047 mV against 0.015, g8_dev_mV +0.00057 against 0.00039), inl at sf_cold (lag_mV -0.078 against 0.072) and inject at tt, ss_cold and sf_cold (ratio_direct +0.00008 against 0.00007, ratio_err_pct +0.00072 against 0.00051, ratio_direct +0.00009 against 0.00006) |
| clock marks only at the 14 clocks where an output can move (0, 4, 8, 16, 17, 22, 36, 38, 39, 40, 60 to 63), 20 ns largest step: 5 points a quiet clock, not 8 | column -4 %, inl -5 %, ramp -5 %, inject -3 % (tt) | column at tt: err_pct_fs -0.00036 (floor 0.000094: the 820 mV row's error 198.7 against 201.5 uV); ramp at tt: swing_V +0.000023 V (0.000015), g8_dev_mV +0.0019 (0.0004); inject: ratio_direct -0.00021 at tt (0.00007), ratio_err_pct -0.0015 at ss_cold (0.0005); inl at tt within |
| largest step 40 ns, column at tt | -11 % | range_step_mV +0.0186 (floor 0.0179), err_pct_fs -0.00015 (0.000094); the dark rows' steps -53 to -78 uV (floor 28 uV) |
| inject at reltol 1e-3 | -42 % (tt) | ratio_err_pct +0.00073 at ss_cold (0.00051) and +0.0021 at sf_cold (0.0019); ratio_proc +0.00032 and ratio_direct +0.00015 at sf_cold (0.00022 and 0.00006); within at tt |
| inject at reltol 3e-4 | -24 % (tt) | ratio_err_pct -0.0018 at ss_cold (0.00051); ratio_proc +0.00030 and ratio_direct +0.00027 at sf_cold (0.00022, 0.00006) |
| the model's core deck at a 20 ns largest step (10 ns) | 35,221 to 32,331 (tt) | gain8 +0.00009 (floor 0.00003), square8 -0.00013 (0.00006), out_min_V and out_max_V 0.2 mV (0.1), agree_mV -0.005 (0.002) |
| the model's decks at `set xtrtol=3` / `7` | ramp -17 % at 3 (tt) | 3: sf_slope -0.00001 at tt (floor 0) in the dark deck; 7: the ramp deck stops before its end, and the dark deck moves sf_slope -0.00002 |
| itl4=30, column at tt | the same | nothing: no step fails to converge |

Not tried: a shorter warm-up row (the sequencer starts every row at count 0 after its reset and
melcor.rows reads row r at r x 6.4 us; a row's cost is its moving clocks, which the warm-up row has as
every row), fewer saved vectors (every saved vector is read by melcor.rows or the power measure), and
the model's block runs merged (its dark rows inside the ramp deck at tt would save one warm-up row,
about 5 s of the tt run, and change the ramp's history).

| failure | cause | fix |
|---|---|---|
| The model bench's nested include (2.17) reached the figures as a forced-gain-8 dark row at gain 1, not as a failed block run | d_cosim that loads no image only warns ("mismatched XSPICE/co-simulator input counts: 7/0"), and the sequencer stays at its reset | melcor.model fails a block run whose log holds that warning (tests/test_model.py) |

What is left is the circuit's own events at the truncation-error tolerance the figures need and the
largest step between them: in the long benches every numerical change tried moved some printed figure
by about its floor, and a few of them past it.

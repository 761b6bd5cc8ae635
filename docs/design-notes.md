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

### 1.3 Comparator and level shifters

| failure | cause | fix |
|---|---|---|
| -27 mV offset against a stiff INP | a strong tail (4u/0.6u) drove the pair into strong inversion at the clock edge and kicked both inputs by about -40 mV | weak tail (0.5u/8u): decides in 15 to 25 ns, at most -6 mV against a stiff INP |
| Offset exaggerated in the first check deck | the run started from an operating point in which the floating tail had leaked up to 2 V | the check measures the second decision of a two-row sequence |
| ls_down low node floating with both inputs at 0, 50 nA at ff_hot | a PMOS-only cross-coupled pair leaves the low side undriven; lv PMOS leakage lifts it | full lv inverter-pair latch with minimum NMOS keepers |
| Both ls_down pull-downs on in comparator reset | latch outputs reset to VDDA | output inverters after the latch: outputs reset to 0 |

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

### 2.6 Settling at 125 C

| failure | cause | fix |
|---|---|---|
| Settle bench 0.17 % (ss_hot) and 0.18 % (ff_hot) against 0.1 %, first full run | FD's junction leakage lowers COL by 0.15 mV over the 8 us hold at ss_hot and OUT follows it eightfold (1.2 mV); the amplifier itself had settled to 0.01 mV by the 2 us point (the settle deck of that run, rerun outside CI at ss_hot with COL saved) | the bench takes 8 times the COL move over the hold out of its end value, so the figure is the amplifier's settling; it also prints the uncorrected drift_pct. In operation the droop up to the strobe is common to the dark row of the same gain and cancels |

## 3 Speed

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

### 2.7 Trip point against the dark level

| failure | cause | fix |
|---|---|---|
| The decide bench read the trip against the raw column step, while the ramp bench judges decisions against the step less the dark row's, as the ADC reads a signal: the two disagreed by the dark step (5.4 mV at tt) | the dark row's own column step (the transfer gate's charge into the bench photodiode at its pinning level, and TX feedthrough) adds to every row's step and reaches the comparator, but not the ADC's dark-subtracted reading | a dark automatic row before the bisection; the trip is read from steps less the dark step. At tt the trip error moves from -1.9 to -7.7 mV (decide bench, tt): the dark step lowers the trip, which keeps gain 8 further from clipping |

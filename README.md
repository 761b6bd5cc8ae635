# MELCOR: low-noise HDR pixel column readout, IHP SG13G2

MELCOR is one column of an automotive HDR image-sensor readout. Every correlated double sample picks
its own column gain, 1 or 8, from its own level: a sample below the range threshold is amplified
eight times before the ADC takes it, and an exponent flag tells the ADC which gain it got. Noise
therefore follows the signal (the analog floating-point technique of "CMOS Low-Power Analog Circuit
Design", Enz and Vittoz, section 1.2.6.2). The full scale is 0.8 V at the pixel output at gain 1.

## 1 Block diagram

```
            VDDA                        VREF        VTH
             |                           |           |
  PD --TX--[FD]--SF--RS--+-- COL --||Cin--+--VG--[OTA-]--+-- OUT --> 1 pF (ADC)
  (bench)   |  RST(boost) |  2 pF           |     [OTA+]--VREF
   INJ--||Cinj           [colload]          +--||Cf1-------+
   (inject)               (VBN, VBNC)       +--||Cf7--F7---+ G1 (TG)
                                            |          '-- G8 -- VREF
                                            +--CDS reset---+
  IREF -> [bias] -> VBN VBNC VBP VBPC         OUT, VTH -> [comparator] -> ls_down -> seq
  seq (1.2 V) -> ls_up x7 -> TX RS RST_H G1_H/G1_HB G8_H CLK_H INJ_H/INJ_HB
  seq -> row driver (bench) -> RST (boosted)
```

The blocks are hand-written SPICE subcircuits on sg13_hv devices and cap_cmim capacitors, one a file
in `circuits/`; `circuits/column.spice` joins them. The sequencer is synthesisable SystemVerilog
(`rtl/seq.sv`) and runs inside every transient bench through ngspice's d_cosim with Icarus Verilog.

| block | file | function |
|---|---|---|
| pixel | circuits/pixel.spice | 4T pixel: reset, transfer, source follower, row select |
| colload | circuits/colload.spice | cascoded 5 uA column sink |
| bias | circuits/bias.spice | mirrors of the 1 uA bench reference, cascode biases |
| ota | circuits/ota.spice | single-stage folded cascode, PMOS input, load-compensated |
| caparray | circuits/caparray.spice | Cin 8, Cf1 1, Cf7 7 units of 125 fF; CDS reset, G1 and G8 switches |
| comparator | circuits/comparator.spice | input pair and clocked regenerative latch |
| inject | circuits/inject.spice | 2.2 fF test capacitor onto FD, bottom plate switched |
| ls_up | circuits/ls_up.spice | cross-coupled 1.2 V to 3.3 V shifter, seven instances |
| ls_down | circuits/ls_down.spice | latch outputs back to 1.2 V |
| seq | rtl/seq.sv | row timing, range decision, gain flip, exponent flag, tester mode |

## 2 Results

Every figure below comes from the schematic (transistors with estimated wire loads); the core is not
drawn yet, so no figure comes from an extracted layout. The noise figure is an estimate from .noise
per phase plus sampled kT/C. Rows not met, and parts not built, are listed in `signoff/pending`,
which CI prints.

<!-- results: written by python3 -m melcor.results_table; do not edit by hand -->
<!-- results: end -->

## 3 Use

Two commands set up and run everything on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `bash .ci/run` | installs what the tests use and runs `make test`: the cosimulation build, pytest, `signoff run` on every configuration in `signoff/`, and the pending list |
| `make` | the main job: the whole column at tt (`signoff sim signoff/melcor.toml column --corner tt`), its figures, and `docs/plots/column_row.png` |

`make sim BENCH=ratio CORNER=tt` runs one bench at one corner while working.

The project needs `signoff` (installed on the machine) as its sign-off tool: it runs the benches at
every corner of `signoff/melcor.limits.toml`, with mismatch where a row asks for it, and holds each
figure to the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The machine also provides ngspice 45 with d_cosim, Icarus Verilog 13 and the IHP SG13G2 kit under
`$PDK_ROOT`; `.ci/run` checks for them and stops if one is missing.

## 4 Files

| folder | contents |
|---|---|
| circuits/ | one block a file, and the column |
| rtl/ | sequencer and its d_cosim wrapper |
| benches/ | one ngspice deck a bench; bench models in benches/lib/ |
| melcor/ | measurements: row reader, noise estimate, injection procedure, plots |
| tb/ | sequencer bench (Icarus) |
| tests/ | pytest; cases/ holds the project's own test inputs, faults/ the planted faults |
| signoff/ | configuration, the locked limits copy, the pending list |
| docs/ | design notes, review table, plots |

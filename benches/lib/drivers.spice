* ==================================================================
* drivers.spice  bench models: logic drivers, row driver, photodiode
* ==================================================================

* ---- sequencer output cell ----
* One sg13_lv inverter on the logic supply, standing for the sequencer's output cell.
.subckt lv_cell A Y VDDL VSS
XMN   Y    A   VSS  VSS  sg13_lv_nmos w=1.0u l=0.13u
XMP   Y    A   VDDL VDDL sg13_lv_pmos w=2.0u l=0.13u
.ends lv_cell

* Two output cells in series, for benches that drive a switch line from a plain logic waveform.
.subckt lv_buffer A Y VDDL VSS
X1    A    AB  VDDL VSS  lv_cell
X2    AB   Y   VDDL VSS  lv_cell
.ends lv_buffer

* ---- boosted row driver for the pixel reset gate ----
* A bench model of the array's row driver: RST = vboost while the sequencer's pix_rst_n is low.
* It has an output resistance and the row line's capacitance, so the edges are real.
.subckt row_driver CTL OUT VSS vboost=4.5 vlogic=1.2
BRST  DRV  VSS  v = {vboost} * (1 - min(max(v(CTL, VSS) / {vlogic}, 0), 1))
RRST  DRV  OUT  2k
CRST  OUT  VSS  100f
.ends row_driver

* ---- pinned photodiode ----
* The charge set by QSET (V, times qgain in C/V) leaves PD only while TX is fully high (above
* 0.95 vhigh), so it all passes through the transfer gate onto FD. Below 0.9 vhigh PD is held at its
* pinning level through 10 kOhm, as an emptied pinned diode is, so neither TX's edges nor the last row
* leave charge on it; the level sits just under the transfer gate's channel (vhigh - 1.1 V). The
* gates follow TX smoothly to keep the timestep large.
.subckt photodiode PD TX QSET VSS vhigh=3.3 qgain=4f ton=0.45u
BPD   PD   VSS  i = {qgain / ton} * max(v(QSET, VSS), 0) * 0.5 * (1 + tanh((v(TX, VSS) - 0.95 * {vhigh}) / (0.01 * {vhigh})))
+               + (v(PD, VSS) - {vhigh} + 1.1) / 10k * 0.5 * (1 - tanh((v(TX, VSS) - 0.9 * {vhigh}) / (0.01 * {vhigh})))
CPD   PD   VSS  0.01f
.ends photodiode

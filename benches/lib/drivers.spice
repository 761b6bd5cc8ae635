* ==================================================================
* drivers.spice  bench models: logic drivers, reference buffer, noise, photodiode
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

* ---- reference buffer (bench model) ----
* VREF's buffer at the array's edge: a load-compensated transconductance amplifier in unity feedback,
* whose line's capacitance sets its bandwidth. Its output impedance is 1/gm = rout, flat up to its own
* second pole fp2 and rising above it (the series inductance rout / (2 pi fp2)); a line of C has the
* bandwidth 1 / (2 pi rout C), with no peaking. scale multiplies the impedance: a bench column that
* stands for N columns sees N times it. Input-referred white noise of the given density (V/rtHz).
.subckt vref_buffer IN OUT VSS rout=83 fp2=50meg scale=1 density=5n
XN    IN   INN  VSS  noise_v density={density}
RO    INN  Q    {rout * scale}  noisy=0
LO    Q    OUT  {rout * scale / (6.2831853 * fp2)}
.ends vref_buffer

* ---- bench noise sources ----
* White noise of a given density at every corner: a 1 kOhm resistor whose value rises with the absolute
* temperature (tc1 = 1 / 300.15 K) keeps 4kT/R, 4.0714 pA/rtHz; a 0 V source reads it, and H turns it
* into a voltage in series (noise_v, V/rtHz), F into a current from P to N (noise_i, A/rtHz). No DC.
.subckt noise_v P N VSS density=5n
VS    A    VSS  0
RN    A    VSS  1k  tc1=3.33167e-3
HN    P    N    VS  {density / 4.0714e-12}
.ends noise_v

.subckt noise_i P N VSS density=0.566p
VS    A    VSS  0
RN    A    VSS  1k  tc1=3.33167e-3
FN    P    N    VS  {density / 4.0714e-12}
.ends noise_i

* ---- pinned photodiode ----
* A charge store with its own pinning level vpin (not VDDA's). Its stored electrons qe give it cpd
* below vpin: qe = cpd w ln(1 + exp((vpin - v(PD)) / w)); at vpin it is empty. An empty well lifted
* above vpin gives up the donor charge of its edge, no electrons: qedge = cedge w (ln(1 + exp((v(PD) -
* vpin) / w)) - ln(1 + exp((v(PD) - vpin - vedge) / w))), cedge over the first vedge, 2 fC in all.
* TX's edge couples at most about 1.3 fC (3.6 V), so it lifts an emptied node no higher than the
* transfer transistor's barrier, where its last fall found it, and any charge on it drains through the
* transistor: small charges transfer. A bare node rode the edge past the barrier and kept them
* (docs/design-notes.md 2.8).
* The edge charge returns on TX's fall, so after a transfer the well holds no electrons. Past vedge
* only a trace is left (CPD) beside the transistor's own 0.41 fF source side, which it emits over its
* barrier while TX is high: C nVt ln((N + 1) / N) in the N-th dark row after a lit or the warm-up
* row (7 aC in the first at tt).
* Both charges sit on CQE, whose voltage BQE sets to (qedge - qe) / cpd, less its value when empty;
* FQE returns CQE's current to PD, so PD carries d(qedge - qe)/dt, integrated as any capacitor. The
* row's light, qgain times QSET (C/V times V), arrives while RST is high (the pixel's reset, TX low);
* charge leaves only through the transfer transistor. The operating point leaves qstart in the diode,
* or holds PD at vstart if given (1 TOhm to HOLD: a time constant of 5 ms).
* A clamp of PD at vpin (a junction that conducts once the well is empty) is no pinned diode: it is an
* electron source that an open TX drains into FD (a 1.7 V step every dark row at tt).
.subckt photodiode PD RST QSET VSS vpin=1.2 cpd=5f cedge=5f vedge=0.4 cfloor=0.03f qstart=1a vstart=0
+ qgain=4f tlight=0.8u w=0.025
* store and edge charge, over cpd
BQE   QE   VSS  v = -{w} * ln(1 + exp(({vpin} - v(PD, VSS)) / {w}))
+               + {cedge / cpd * w} * (ln(1 + exp((v(PD, VSS) - {vpin}) / {w}))
+               - ln(1 + exp((v(PD, VSS) - {vpin} - {vedge}) / {w})) - {vedge / w})
VQE   QE   QES  0
CQE   QES  VSS  {cpd}
FQE   PD   VSS  VQE 1
* light while RST is high
BLIT  PD   VSS  i = {qgain / tlight} * max(v(QSET, VSS), 0) * 0.5 * (1 + tanh((v(RST, VSS) - 1.5) / 0.05))
* trace past the edge
CPD   PD   VSS  {cfloor}
* start level
VHOLD HOLD VSS  {vstart > 0 ? vstart : vpin - w * ln(exp(qstart / (cpd * w)) - 1)}
RHOLD PD   HOLD 1T
.ends photodiode

* ==================================================================
* clock.spice  bench clock, reset and the logic bridges' models
* ==================================================================
* The deck defines the parameter nclk (clock pulses) and the logic supply level vddd.

* ---- clock and reset ----
* Rising edges at k x 100 ns + 1 ns for k = 1 .. nclk, after the reset is released, so count c
* starts at c x 100 ns. The clock is a sine, gated off in the low half after the last edge: a pulse
* source puts four breakpoints a cycle into every transient. VMARK's one breakpoint a cycle, 0.5 ns
* after each rising crossing, makes the input bridge see every edge at the same instant.
VCLKEN  CLKEN    0     pwl(0 1  {nclk * 100n + 70n} 1  {nclk * 100n + 71n} 0)
BCLK    CLK      0     v = {vddd} * v(CLKEN) * (0.5 + 0.5 * sin(2 * pi * 1e7 * (time - 1n)))
VMARK   MARK     0     pwl(0 0  101.5n 0  201.5n 0) r=101.5n
VRSTN   RSTN     0     pwl(0 0 50n 0 52n {vddd})

* ---- bridges between the analog lines and the sequencer ----
* one threshold: a band between in_low and in_high gives an unknown, which Verilog takes as a
* second clock edge
.model bridge_in adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd}
.model output_invert d_inverter rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

.. ==================================================================
.. design_review.rst  MELCOR plan review: cases, fixes and tests
.. ==================================================================

MELCOR design review
====================

The plan was reviewed twice before design work: once across the whole design (R1 to R9) and once more
against the specification (R10, R11). Each case below held for the plan and was fixed there; the
last column names the test or run that covers it. Severity is high where a binding row would be
misread or missed, medium where a figure would be biased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With the CDS reset open, VG has no DC path but an off switch, so junction leakage at 125 C puts
       OUT at a rail and .ac and .noise read a saturated OTA; FD likewise after reset. At t = 0 the
       sequencer's outputs are 0, so active-high phases would leave VG, F7 and FD floating.
     - high
     - Bench-only noiseless holds in the .ac and .noise decks, whose operating points are printed and
       bounded to 10 mV; every sequencer output at 0 is the safe state.
     - loop and noise benches at every corner; every transient starts from the all-zero word and
       discards a warm-up row
   * - R2
     - The strobe, RS off and the next reset all sat at clocks 60 to 64, so the settling error had no
       settled reference and read the static gain error as settling.
     - high
     - RS off at 62, nothing else at 60; the settle bench holds the clock after the strobe for 8 us
       and compares OUT 2 us after the flip with OUT at the end.
     - settle bench, every corner
   * - R3
     - Near the threshold the model and the transistors trip a few mV apart, and a ramp point between
       them differs by a whole range.
     - high
     - The model decides itself outside +-25 mV of the threshold and takes the transistors' gain
       inside it.
     - model bench (not built yet; listed in signoff/pending)
   * - R4
     - The CDS does not cancel the OTA's offset and 1/f at gain 8: the OTA reaches the pixel as
       2.2 v(strobe) - 1.2 v(reset). The plain CDS weight would read the noise low, and 7/8 of the
       offset steps the output between the ranges.
     - high
     - The noise estimate weights each source by its own reset-sample and strobe densities (the
       charge weights at low frequency); the range step is printed.
     - tests/test_noise.py (white source, offset-like source); ratio and column benches print
       range_step_mV
   * - R5
     - A count of wrong decisions cannot show mismatch: 30 passing seeds cover about 2 sigma.
     - medium
     - The trip point less the threshold is a figure, held to +-25 mV at mean +- 3 sigma.
     - decide bench, 30 seeds at tt
   * - R6
     - The gain ratio was never checked with corner and mismatch together (ss_hot with a -3 sigma
       column falls below 7.88).
     - high
     - Mismatch samples at every corner on a short two-row ratio bench.
     - ratio bench, 30 seeds at each of the five corners
   * - R7
     - A row select in triode bends the low-gain transfer by about 2 % FS.
     - high
     - Row select wide (30 um, 50 times the follower) and sized for a gate at VDDA; it is a line of
       the nonlinearity budget.
     - inl bench, every corner
   * - R8
     - The up-shifters' worst contention (slow NMOS at VDDD 1.08 V against fast PMOS at VDDA 3.6 V,
       cold) lay at no listed corner.
     - high
     - sf_cold is a corner; the shifters are sized for it.
     - column bench at sf_cold and both VDDA; shifter check decks at sf_cold
   * - R9
     - The sequencer runs in Icarus and draws nothing, so the power row leaves the cells out.
     - medium
     - The row is the transistors' power; the flow's report gives the cells' power.
     - column bench power at tt; flow report (not built yet; listed in signoff/pending)
   * - R10
     - The ADC samples once a row, at clock 60. Correcting gain 8 by a forced-gain-8 dark row while
       taking the gain-1 offset as zero misreads a gain-1 pixel by the whole offset (10 mV for a 10 mV
       OTA offset), a step between the ranges that a bench reading OUT_reset would never see.
     - high
     - A dark row in each forced gain, subtracted from samples of that gain; the column error and
       the range step come from clock-60 samples alone.
     - column bench (rows 1 and 2 dark at forced gain 1 and 8); melcor.rows reconstruction tests
   * - R11
     - TX and RS had no level shifters, and a boosted bench source on RS hid its nonlinearity: with
       RS at VDDA, a 3x row select bends the transfer by about 1.3 % FS.
     - high
     - ls_up instances on VDDA for TX and RS (seven in all); RS sized for a gate at VDDA; only RST
       stays on the boosted bench driver.
     - inl and column benches at every corner

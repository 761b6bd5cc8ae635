* ==================================================================
* supplies.spice  supplies, references and the bias current
* ==================================================================
* What the column's testbed (testbed.spice) and the core's lines (core_lines.spice) both put around
* their circuit: VDDA and VDDD with their source resistance and decoupling, the bench drivers' logic
* supply, the column's shares of the VREF and VTH lines, and the 1 uA reference into IREF.

* ---- supplies ----
VVDDA   VDDA_SRC 0     {vdd}
RVDDA   VDDA_SRC VDDA  0.5
CVDDA   VDDA     0     1n
VVDDD   VDDD_SRC 0     {vddd}
RVDDD   VDDD_SRC VDDD  0.5
CVDDD   VDDD     0     1n
* logic supply of the bench drivers, kept apart from the column's power
VVDDL   VDDL     0     {vddd}

* ---- references and bias current ----
* VREF is this column's share of a reference line that 1920 columns share: the buffer's 0.5 ohm
* output resistance times the column count, and the 2 pF of MIM decoupling that fits beside one
* column (about 1,350 um2 of cap_cmim). Every column of a row flips at once in a flat image, so the
* share's own flip charge stands for all of them.
.param ref_columns=1920 ref_rout=0.5 ref_cap=2p
VVREF   VREF_SRC 0     1.2
RVREF   VREF_SRC VREF  {ref_rout * ref_columns}
CVREF   VREF     0     {ref_cap}
VVTH    VTH_SRC  0     1.27
RVTH    VTH_SRC  VTH   10k
CVTH    VTH      0     1p
IIREF   VDDA     IREF  1u
RIREF   VDDA     IREF  100meg

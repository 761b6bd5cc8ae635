* ==================================================================
* supplies.spice  bench supplies and references
* ==================================================================
* The column's supplies (VDDA, VDDD: its power is read from their sources), the edge's own sources at
* the same levels (VDDAE, VDDDE, the boosted VBOOST = vboost), the bench drivers' logic supply VDDL,
* the reference level VREF_SRC that the edge's reference buffer follows (benches/lib/edge.spice),
* VTH, and the 1 uA IREF with its shot noise. The deck defines vboost.
* Bench elements all; the noise sources are silent in a transient.

* ---- the column's supplies ----
VVDDA   VDDA_SRC 0     {vdd}
RVDDA   VDDA_SRC VDDA  0.5
CVDDA   VDDA     0     1n
VVDDD   VDDD_SRC 0     {vddd}
RVDDD   VDDD_SRC VDDD  0.5
CVDDD   VDDD     0     1n

* ---- the edge's supplies, the boosted level, the bench drivers' logic ----
VVDDAE  VDDAE    0     {vdd}
VVDDDE  VDDDE    0     {vddd}
VVBOOST VBOOST   0     {vboost}
VVDDL   VDDL     0     {vddd}

* ---- references ----
VREFL   VREF_SRC 0     1.2
VVTH    VTH_SRC  0     1.27
RVTH    VTH_SRC  VTH   10k noisy=0
CVTH    VTH      0     1p
* IREF, 1 uA, with its shot noise sqrt(2 q I) = 0.566 pA/rtHz
IIREF   VDDAE    IREF  1u
RIREF   VDDAE    IREF  100meg noisy=0
XIREFN  VDDAE    IREF  0     noise_i density=0.566p

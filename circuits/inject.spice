* ==============================================================
* inject.spice  test charge onto the floating diffusion
* ==============================================================
* INJ_H high: bottom plate at VINJ; INJ_HB high: bottom plate at VSS.
* The fall from VINJ to VSS at TX moves FD by -Cinj VINJ / C(FD).
* VDDA is unused inside (port kept for the column's wiring).
.subckt inject FD VINJ INJ_H INJ_HB VDDA VSS
* smallest cap_cmim: MIM.f area 1.30 um2, 2.2 fF
XCINJ    FD      BOTTOM   cap_cmim      w=1.15u l=1.15u
* bottom plate to VINJ, 0..1 V
XLEVEL   BOTTOM  INJ_H    VINJ    VSS   sg13_hv_nmos  w=0.3u  l=0.6u  ng=1
* bottom plate to ground
XGROUND  BOTTOM  INJ_HB   VSS     VSS   sg13_hv_nmos  w=0.3u  l=0.6u  ng=1
.ends inject

* ==============================================================
* pixel.spice  four-transistor pixel on a 6 um pitch, hv NMOS
* ==============================================================
* Pitch 6.0 x 6.0 um. The pinned diode takes the upper 3.4 um,
* with TX across its lower edge. The other devices sit in one
* active strip along the lower 2.6 um, in a row along x: FD
* contact 0.38, RST 0.6, VDDA contact 0.38, follower 1.2, shared
* diffusion 0.3, row select 0.6, COL contact 0.34 (3.8 um, with
* the kit's contacted ends). The strip leaves a device at most
* 2.0 um wide beside a 0.6 um isolation space to the next pixel.
* RST high is VDDA + boost (bench row driver, boost >= 1.24 V);
* TX and RS swing 0 / VDDA from their level shifters.
* The PD side of TX is the pinned diode's well, not an n+
* junction: its charge and capacitance are the bench photodiode's.
.subckt pixel VDDA VSS RST TX RS PD FD COL
* reset, boosted gate: narrowest, least feedthrough onto FD
XRESET     VDDA    RST  FD      VSS  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1
* transfer, 0/VDDA gate: 1 um of the diode's edge
XTRANSFER  FD      TX   PD      VSS  sg13_hv_nmos  w=1.0u  l=0.6u  ng=1
+          as=1e-18 ps=1e-12 ad=0.34p pd=2.68u
* follower: narrow and long, its Vgs sets COL 0.25 V lower
* for the row select's overdrive; 0.6 um2 of gate for 1/f
XFOLLOW    VDDA    FD   SOURCE  VSS  sg13_hv_nmos  w=0.5u  l=1.2u  ng=1
* row select, 0/VDDA gate: the strip's full 2 um
XSELECT    SOURCE  RS   COL     VSS  sg13_hv_nmos  w=2.0u  l=0.6u  ng=1
.ends pixel

* ==============================================================
* pixel.spice  four-transistor pixel, hv NMOS, wide row select
* ==============================================================
* RST high is VDDA + boost (hard reset, boost >= 1.24 V at sf_cold);
* TX and RS swing 0 / VDDA. COL carries the 5 uA load and 2 pF.
* Complete transfer needs FD above TX's channel level, about
* VDDA - 1.0 V at 27 C and VDDA - 0.9 V at 125 C.
.subckt pixel VDDA VSS RST TX RS PD FD COL
* reset, boosted gate: small W, feedthrough 0.14..0.19 V
XRESET     VDDA    RST  FD      VSS  sg13_hv_nmos  w=0.3u  l=0.6u  ng=1
* transfer: long L lowers PD's level by about 20 mV
XTRANSFER  FD      TX   PD      VSS  sg13_hv_nmos  w=0.3u  l=1.2u  ng=1
* follower, 5 uA: short, so VDDA - COL gives RS overdrive
XFOLLOW    VDDA    FD   SOURCE  VSS  sg13_hv_nmos  w=0.6u  l=0.6u  ng=1
* row select, 50x the follower: drop 2.5 mV at ss_hot
XSELECT    SOURCE  RS   COL     VSS  sg13_hv_nmos  w=30u   l=0.6u  ng=3
.ends pixel

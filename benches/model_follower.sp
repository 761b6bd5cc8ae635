* ==================================================================
* model_follower.sp  follower transfer curve COL(FD) for the model
* ==================================================================
* Run by melcor.model (command bench model), which puts the corner's header and the netlist of the
* listed cells before this deck. The pixel with its column load, bias and the column line's 2 pF;
* RS on at VDDA, TX and RST off, FD driven by a source and swept over the whole range at DC. The
* photodiode side of TX holds a bare 0.01 fF, as in benches/noise.sp.

* ---- supplies and bias ----
VVDDA   VDDA 0 {vdd}
IIREF   VDDA IREF 1u
RIREF   VDDA IREF 100meg

* ---- pixel lines ----
VRS     RS  0 {vdd}
VTX     TX  0 0
VRST    RST 0 0
VFD     FD  0 {vdd}

* ---- follower and its load ----
XBIAS      IREF VBN VBNL VBNC VBP VBPC VDDA 0          bias
XCOLLOAD   COL VBNL VBNC 0                             colload
XPIXEL     VDDA 0 RST TX RS PD FD COL                  pixel
XWCOL      COL 0 cparasitic c=2p
CPD        PD  0 0.01f
RPD        PD  0 1e15

.csparam vdda_v={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* FD from 1.6 V (beyond the full scale's 2.1 V at every corner) to VDDA in 5 mV steps
dc vfd 1.6 $&vdda_v 0.005
wrdata follower.txt v(fd) v(col)
.endc
.end

* a netlist without the core
.subckt pixel VDDA VSS RST TX RS PD FD COL
XRESET VDDA RST FD VSS sg13_hv_nmos w=0.3u l=0.6u
.ends pixel

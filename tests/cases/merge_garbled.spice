* a MOS finger whose parameters lost their '=' signs
.subckt two A B G VSS
X0 A G B VSS sg13_hv_nmos ad 0.4p w=2.5u l=10u
.ends two

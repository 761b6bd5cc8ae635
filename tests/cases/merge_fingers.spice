* three fingers of one device (the middle one drawn the other way round), one finger of another
.subckt two A B G VSS
X0 A G B VSS sg13_hv_nmos ad=0.4p pd=2u as=0.9p ps=5u w=2.5u l=10u pre_layout=0
X1 B G A VSS sg13_hv_nmos ad=0.3p pd=1u as=0.7p ps=4u w=2.5u l=10u pre_layout=0
X2 A G B VSS sg13_hv_nmos ad=0.5p pd=3u as=0.6p ps=6u w=2.5u l=10u pre_layout=0
X3 A G B VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2.5u l=1u pre_layout=0
X4 A B cap_cmim l=9.08u w=9.08u
C0 A B 1.5f
.ends two

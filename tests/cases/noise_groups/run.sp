* run at ss_cold, 3.0 V, -40 C
.param vdd=3.0
.param vddd=1.08

* run at tt, 1.8 V, 27 C
.param vdd=1.8
.param vdd_logic=1.8
.temp 27
.include cells.spice

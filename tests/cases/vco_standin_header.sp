* stand-in header at -40 C
.option seed=1
.temp -40.0
.param vdd=1.8

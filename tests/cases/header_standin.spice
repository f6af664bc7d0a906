* Corner header for the stand-in clamp
.option seed=1
.temp 25
.param vdd=3.3

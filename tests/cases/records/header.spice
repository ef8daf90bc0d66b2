* tt
.option seed=1
.temp 27
.param vdd=1.8
.param vref=1.0
.param ven=1.2

* tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1
.temp 25
.param vdd=3.3

# Spec rows for the worst-figure report tests

[[spec]]
name = "pulse_peak"
figure = "pulse.peak_v"
max = 6.0
unit = "V"

[[spec]]
name = "pulse_recovery"
figure = "pulse.recovered_v"
min = 3.2
unit = "V"

[[spec]]
name = "trip"
figure = "trim.trip_v"
min = 3.8
max = 4.2
unit = "V"

[[spec]]
name = "leakage"
figure = "trim.leak_a"
max = 1e-6
unit = "A"

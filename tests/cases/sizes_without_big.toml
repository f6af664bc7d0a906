# Clamp sizes with no [big] entry

max_finger_um = 20.0

[c_t]
model = "cap_mim_m3_1"
w = 22.0
l = 22.0

[r_t]
model = "res_xhigh_po"
w = 0.35
l = 68.0
segments = 2

[stage1_n]
model = "nfet_g5v0d10v5"
w = 4.0
l = 0.5

[stage1_p]
model = "pfet_g5v0d10v5"
w = 0.42
l = 20.0

[stage2_n]
model = "nfet_g5v0d10v5"
w = 20.0
l = 0.5

[stage2_p]
model = "pfet_g5v0d10v5"
w = 100.0
l = 0.5

[r_g]
model = "res_xhigh_po"
w = 0.35
l = 6.8

[stack]
model = "pfet_g5v0d10v5"
count = 1
w = 0.42
l = 8.0

[r_lsb]
model = "res_xhigh_po"
w = 0.35
l = 19.5

[trim_switch]
model = "nfet_g5v0d10v5"
w = 10.0
l = 0.5

[r_h]
model = "res_xhigh_po"
w = 0.35
l = 74.5
segments = 2

[hysteresis]
model = "nfet_g5v0d10v5"
w = 1.0
l = 0.5

[r_s]
model = "res_xhigh_po"
w = 0.35
l = 385.0
segments = 10

[sense]
model = "nfet_g5v0d10v5"
w = 0.42
l = 4.0

* Stand-in clamp that names the detector and sense nets, for benches that only read its nets
.subckt clamp vdd vss trim0 trim1 trim2 trim3
sclamp vdd vss vdd vss latch
eg g vss vdd vss 1
rx x vss 100k
rs s vss 4.5meg
.model latch sw vt=3.8 vh=0.15 ron=10 roff=1e9
.ends

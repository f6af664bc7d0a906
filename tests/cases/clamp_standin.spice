* Stand-in clamp for the bench smoke test
.subckt clamp vdd vss trim0 trim1 trim2 trim3
sclamp vdd vss vdd vss latch
eg g vss vdd vss 1
.model latch sw vt=3.8 vh=0.15 ron=10 roff=1e9
.ends

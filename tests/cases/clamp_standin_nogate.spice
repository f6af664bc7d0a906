* Stand-in clamp without a net g, as a layout that fails LVS is extracted with only its ports named
.subckt clamp vdd vss trim0 trim1 trim2 trim3
sclamp vdd vss vdd vss latch
.model latch sw vt=3.8 vh=0.15 ron=10 roff=1e9
.ends

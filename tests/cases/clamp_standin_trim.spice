* Stand-in clamp whose trip falls by 60 mV a code: 4.58 V at code 0, 4.10 V at code 8, 3.68 V at code 15
.subckt clamp vdd vss trim0 trim1 trim2 trim3
bsense sense vss v = v(vdd) + 0.06 * (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / max(v(vdd), 1)
sclamp vdd vss sense vss latch
rstandby vdd vss 10meg
eg g vss vdd vss 1
.model latch sw vt=4.43 vh=0.15 ron=10 roff=1e9
.ends

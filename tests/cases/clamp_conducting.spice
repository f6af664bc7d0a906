* Stand-in clamp that conducts from the start: 3 mA at 3 V, above the 0.86 mA trip current
.subckt clamp vdd vss trim0 trim1 trim2 trim3
rshunt vdd vss 1k
.ends

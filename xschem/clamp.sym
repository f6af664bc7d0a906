v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 0 -100 0 -20 {}
L 4 0 20 0 100 {}
L 4 -20 20 20 20 {}
L 4 -20 20 0 -20 {}
L 4 20 20 0 -20 {}
L 4 -20 -20 20 -20 {}
L 4 -20 -20 -25 -15 {}
L 4 20 -20 25 -25 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=trim2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=trim3 dir=in}
T {vdd} 5 -97 0 0 0.2 0.2 {}
T {vss} 5 83 0 0 0.2 0.2 {}
T {trim0} -76 -36 0 0 0.2 0.2 {}
T {trim1} -76 -16 0 0 0.2 0.2 {}
T {trim2} -76 4 0 0 0.2 0.2 {}
T {trim3} -76 24 0 0 0.2 0.2 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {@symname} 85 105 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -60 40 60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=node dir=inout}
T {node} 3 -58 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=band0 dir=in}
T {band0} -35 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=band1 dir=in}
T {band1} -35 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=band2 dir=in}
T {band2} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=band3 dir=in}
T {band3} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=band4 dir=in}
T {band4} -35 34 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 3 46 0 0 0.15 0.15 {}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {ring_bank} -35 40 0 0 0.2 0.2 {}

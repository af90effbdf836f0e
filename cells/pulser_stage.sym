v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {in} -55 -7.5 0 0 0.15 0.15 {}
T {out} 55 -7.5 0 1 0.15 0.15 {}
T {vdd} 5 -37.5 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {@symname} -55 -20 0 0 0.15 0.15 {}
T {@name} 65 -25 0 0 0.2 0.2 {}

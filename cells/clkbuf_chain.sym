v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=foot dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {vdd} 5 -57.5 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {in} -55 -47.5 0 0 0.15 0.15 {}
T {en} -55 -7.5 0 0 0.15 0.15 {}
T {foot} -55 32.5 0 0 0.15 0.15 {}
T {out} 55 -7.5 0 1 0.15 0.15 {}
T {@symname} -55 -20 0 0 0.2 0.2 {}
T {@name} 65 -25 0 0 0.2 0.2 {}

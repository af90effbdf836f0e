v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
T {in} -55 -26 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inb dir=in}
T {inb} -55 14 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
T {out} 55 -26 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=outb dir=out}
T {outb} 55 14 0 1 0.15 0.15 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=run dir=in}
T {run} 23 46 0 0 0.15 0.15 {}
L 4 40 -80 40 -60 {}
B 5 37.5 -82.5 42.5 -77.5 {name=runb dir=in}
T {runb} 43 -58 0 0 0.15 0.15 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vring dir=inout}
T {vring} 3 -58 0 0 0.15 0.15 {}
L 4 -40 -80 -40 -60 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
T {vdd} -37 -58 0 0 0.15 0.15 {}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {vss} -17 46 0 0 0.15 0.15 {}
T {@name} -55 -55 0 0 0.2 0.2 {}
T {ring_stage} -55 40 0 0 0.2 0.2 {}

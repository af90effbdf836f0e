v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist DFFASRHQNx1_ASAP7_75t_L"
template="name=X1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=D dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RESETN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=SETN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=QN dir=out}
T {VSS} -55 -65 0 0 0.15 0.15 {}
T {VDD} -55 -45 0 0 0.15 0.15 {}
T {CLK} -55 -25 0 0 0.15 0.15 {}
T {D} -55 -5 0 0 0.15 0.15 {}
T {RESETN} -55 15 0 0 0.15 0.15 {}
T {SETN} -55 35 0 0 0.15 0.15 {}
T {QN} 35 -5 0 0 0.15 0.15 {}
T {DFFASRHQNx1} -50 60 0 0 0.2 0.2 {}
T {@name} -50 -95 0 0 0.2 0.2 {}

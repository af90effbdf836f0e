v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -160 -80 160 80 {}
L 4 -180 -40 -160 -40 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=band0 dir=in}
T {band0} -156 -45 0 0 0.12 0.12 {}
L 4 -180 -20 -160 -20 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=band1 dir=in}
T {band1} -156 -25 0 0 0.12 0.12 {}
L 4 -180 0 -160 0 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=band2 dir=in}
T {band2} -156 -5 0 0 0.12 0.12 {}
L 4 -180 20 -160 20 {}
B 5 -182.5 17.5 -177.5 22.5 {name=band3 dir=in}
T {band3} -156 15 0 0 0.12 0.12 {}
L 4 -180 40 -160 40 {}
B 5 -182.5 37.5 -177.5 42.5 {name=band4 dir=in}
T {band4} -156 35 0 0 0.12 0.12 {}
L 4 180 0 160 0 {}
B 5 177.5 -2.5 182.5 2.5 {name=vss dir=inout}
T {vss} 156 -5 0 1 0.12 0.12 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=node dir=inout}
T {node} 4 -76 1 0 0.12 0.12 {}
L 4 -140 100 -140 80 {}
B 5 -142.5 97.5 -137.5 102.5 {name=level0 dir=in}
T {level0} -136 76 3 1 0.12 0.12 {}
L 4 -120 100 -120 80 {}
B 5 -122.5 97.5 -117.5 102.5 {name=level1 dir=in}
T {level1} -116 76 3 1 0.12 0.12 {}
L 4 -100 100 -100 80 {}
B 5 -102.5 97.5 -97.5 102.5 {name=level2 dir=in}
T {level2} -96 76 3 1 0.12 0.12 {}
L 4 -80 100 -80 80 {}
B 5 -82.5 97.5 -77.5 102.5 {name=level3 dir=in}
T {level3} -76 76 3 1 0.12 0.12 {}
L 4 -60 100 -60 80 {}
B 5 -62.5 97.5 -57.5 102.5 {name=level4 dir=in}
T {level4} -56 76 3 1 0.12 0.12 {}
L 4 -40 100 -40 80 {}
B 5 -42.5 97.5 -37.5 102.5 {name=level34 dir=in}
T {level34} -36 76 3 1 0.12 0.12 {}
L 4 -20 100 -20 80 {}
B 5 -22.5 97.5 -17.5 102.5 {name=level3_0 dir=in}
T {level3_0} -16 76 3 1 0.12 0.12 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=level3_1 dir=in}
T {level3_1} 4 76 3 1 0.12 0.12 {}
L 4 20 100 20 80 {}
B 5 17.5 97.5 22.5 102.5 {name=level3_2 dir=in}
T {level3_2} 24 76 3 1 0.12 0.12 {}
L 4 40 100 40 80 {}
B 5 37.5 97.5 42.5 102.5 {name=level4_0 dir=in}
T {level4_0} 44 76 3 1 0.12 0.12 {}
L 4 60 100 60 80 {}
B 5 57.5 97.5 62.5 102.5 {name=level4_1 dir=in}
T {level4_1} 64 76 3 1 0.12 0.12 {}
L 4 80 100 80 80 {}
B 5 77.5 97.5 82.5 102.5 {name=level4_2 dir=in}
T {level4_2} 84 76 3 1 0.12 0.12 {}
L 4 100 100 100 80 {}
B 5 97.5 97.5 102.5 102.5 {name=level34_0 dir=in}
T {level34_0} 104 76 3 1 0.12 0.12 {}
L 4 120 100 120 80 {}
B 5 117.5 97.5 122.5 102.5 {name=level34_1 dir=in}
T {level34_1} 124 76 3 1 0.12 0.12 {}
L 4 140 100 140 80 {}
B 5 137.5 97.5 142.5 102.5 {name=level34_2 dir=in}
T {level34_2} 144 76 3 1 0.12 0.12 {}
T {@name} -150 -50 0 0 0.2 0.2 {}
T {ring_bank} -150 -25 0 0 0.2 0.2 {}

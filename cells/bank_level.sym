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
L 4 -180 -50 -160 -50 {}
B 5 -182.5 -52.5 -177.5 -47.5 {name=run dir=in}
T {run} -156 -55 0 0 0.12 0.12 {}
L 4 -180 -30 -160 -30 {}
B 5 -182.5 -32.5 -177.5 -27.5 {name=band0 dir=in}
T {band0} -156 -35 0 0 0.12 0.12 {}
L 4 -180 -10 -160 -10 {}
B 5 -182.5 -12.5 -177.5 -7.5 {name=band1 dir=in}
T {band1} -156 -15 0 0 0.12 0.12 {}
L 4 -180 10 -160 10 {}
B 5 -182.5 7.5 -177.5 12.5 {name=band2 dir=in}
T {band2} -156 5 0 0 0.12 0.12 {}
L 4 -180 30 -160 30 {}
B 5 -182.5 27.5 -177.5 32.5 {name=band3 dir=in}
T {band3} -156 25 0 0 0.12 0.12 {}
L 4 -180 50 -160 50 {}
B 5 -182.5 47.5 -177.5 52.5 {name=band4 dir=in}
T {band4} -156 45 0 0 0.12 0.12 {}
L 4 180 -40 160 -40 {}
B 5 177.5 -42.5 182.5 -37.5 {name=vdd dir=inout}
T {vdd} 156 -45 0 1 0.12 0.12 {}
L 4 180 40 160 40 {}
B 5 177.5 37.5 182.5 42.5 {name=vss dir=inout}
T {vss} 156 35 0 1 0.12 0.12 {}
L 4 -140 -100 -140 -80 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=level0 dir=out}
T {level0} -136 -76 1 0 0.12 0.12 {}
L 4 -120 -100 -120 -80 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=level1 dir=out}
T {level1} -116 -76 1 0 0.12 0.12 {}
L 4 -100 -100 -100 -80 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=level2 dir=out}
T {level2} -96 -76 1 0 0.12 0.12 {}
L 4 -80 -100 -80 -80 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=level3 dir=out}
T {level3} -76 -76 1 0 0.12 0.12 {}
L 4 -60 -100 -60 -80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=level4 dir=out}
T {level4} -56 -76 1 0 0.12 0.12 {}
L 4 -40 -100 -40 -80 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=level34 dir=out}
T {level34} -36 -76 1 0 0.12 0.12 {}
L 4 -20 -100 -20 -80 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=level3_0 dir=out}
T {level3_0} -16 -76 1 0 0.12 0.12 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=level3_1 dir=out}
T {level3_1} 4 -76 1 0 0.12 0.12 {}
L 4 20 -100 20 -80 {}
B 5 17.5 -102.5 22.5 -97.5 {name=level3_2 dir=out}
T {level3_2} 24 -76 1 0 0.12 0.12 {}
L 4 40 -100 40 -80 {}
B 5 37.5 -102.5 42.5 -97.5 {name=level4_0 dir=out}
T {level4_0} 44 -76 1 0 0.12 0.12 {}
L 4 60 -100 60 -80 {}
B 5 57.5 -102.5 62.5 -97.5 {name=level4_1 dir=out}
T {level4_1} 64 -76 1 0 0.12 0.12 {}
L 4 80 -100 80 -80 {}
B 5 77.5 -102.5 82.5 -97.5 {name=level4_2 dir=out}
T {level4_2} 84 -76 1 0 0.12 0.12 {}
L 4 100 -100 100 -80 {}
B 5 97.5 -102.5 102.5 -97.5 {name=level34_0 dir=out}
T {level34_0} 104 -76 1 0 0.12 0.12 {}
L 4 120 -100 120 -80 {}
B 5 117.5 -102.5 122.5 -97.5 {name=level34_1 dir=out}
T {level34_1} 124 -76 1 0 0.12 0.12 {}
L 4 140 -100 140 -80 {}
B 5 137.5 -102.5 142.5 -97.5 {name=level34_2 dir=out}
T {level34_2} 144 -76 1 0 0.12 0.12 {}
T {@name} -150 -50 0 0 0.2 0.2 {}
T {bank_level} -150 -25 0 0 0.2 0.2 {}

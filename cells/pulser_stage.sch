v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 340 0 0 0 {name=p2 lab=out}
C {iopin.sym} -120 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -120 -180 0 0 {name=p4 lab=vss}
T {2 fins: drives its own load, 13 times the wire load} -120 -150 0 0 0.2 0.2 {}
C {sym/pfet.sym} 20 -50 2 1 {name=Np model=pmos_lvt nfin=2 l=21n}
C {sym/nfet.sym} 20 50 0 0 {name=Nn model=nmos_lvt nfin=2 l=21n}
N 0 -50 0 0 {lab=in}
N 0 0 0 50 {lab=in}
N 40 -20 40 0 {lab=out}
N 40 0 40 20 {lab=out}
N 40 -50 70 -50 {lab=vdd}
C {lab_pin.sym} 70 -50 0 1 {name=l1 lab=vdd}
N 40 50 70 50 {lab=vss}
C {lab_pin.sym} 70 50 0 1 {name=l2 lab=vss}
N 40 -80 40 -100 {lab=vdd}
C {lab_pin.sym} 40 -100 0 1 {name=l3 lab=vdd}
N 40 80 40 100 {lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l4 lab=vss}
N -120 0 0 0 {lab=in}
N 40 0 120 0 {lab=out}
N 120 0 240 0 {lab=out}
N 240 0 340 0 {lab=out}
C {sym/pfet.sym} 140 -60 0 0 {name=Npl model=pmos_lvt nfin=20 l=21n}
C {sym/nfet.sym} 140 60 0 0 {name=Nnl model=nmos_lvt nfin=20 l=21n}
N 120 0 120 -60 {lab=out}
N 120 0 120 60 {lab=out}
N 160 -90 160 -60 {lab=vdd}
N 160 -60 160 -30 {lab=vdd}
N 160 -60 190 -60 {lab=vdd}
C {lab_pin.sym} 190 -60 0 1 {name=l5 lab=vdd}
N 160 30 160 60 {lab=vss}
N 160 60 160 90 {lab=vss}
N 160 60 190 60 {lab=vss}
C {lab_pin.sym} 190 60 0 1 {name=l6 lab=vss}
T {20 + 20 fins of dummy gates, about 2 fF: device capacitance, so the delay} 120 -200 0 0 0.2 0.2 {}
T {follows the process as the gates do; a capacitor scaled by cscale} 120 -180 0 0 0.2 0.2 {}
T {widened the pulse to 87 ps at ss and narrowed it to 14 ps at ff} 120 -160 0 0 0.2 0.2 {}
C {capa.sym} 240 30 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 240 60 0 0 {name=l7 lab=vss}

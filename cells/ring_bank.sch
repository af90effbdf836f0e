v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_bank: fixed and band capacitors of one ring node} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=node}
N 0 -60 0 0 {lab=node}
N 0 0 0 200 {lab=node}
N 0 200 0 400 {lab=node}
N 0 400 0 600 {lab=node}
N 0 600 0 800 {lab=node}
N 0 800 0 1000 {lab=node}
C {capa.sym} 60 30 0 0 {name=Cfix value=\{6f*cscale\} m=1}
N 0 0 60 0 {lab=node}
N 60 0 140 0 {lab=node}
C {capa.sym} 140 30 0 0 {name=Cw value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 60 60 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=l2 lab=vss}
T {fixed 6 fF and a 3 fF unit give 32 bands over about 4 to 1 in frequency} 180 -20 0 0 0.25 0.25 {}
T {switches sized with their caps keep Ron C under 5 ps} 180 0 0 0 0.25 0.25 {}
N 0 200 30 200 {lab=node}
C {capa.sym} 60 200 3 0 {name=Cb0 value=\{3f*cscale\} m=1}
N 90 200 120 200 {lab=plate0}
N 120 200 260 200 {lab=plate0}
C {lab_wire.sym} 180 200 0 0 {name=l3 lab=plate0}
C {capa.sym} 120 230 0 0 {name=Cwb0 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 120 260 0 0 {name=l4 lab=vss}
C {sym/nfet.sym} 240 230 0 0 {name=Nsw0 model=nmos_lvt nfin=2 l=21n m=1}
N 260 200 260 200 {lab=plate0}
N 190 230 220 230 {lab=band0}
C {ipin.sym} 190 230 0 0 {name=p2 lab=band0}
N 260 230 290 230 {lab=vss}
C {lab_pin.sym} 290 230 0 1 {name=l5 lab=vss}
N 260 260 260 280 {lab=vss}
C {lab_pin.sym} 260 280 0 1 {name=l6 lab=vss}
N 0 400 30 400 {lab=node}
C {capa.sym} 60 400 3 0 {name=Cb1 value=\{6f*cscale\} m=1}
N 90 400 120 400 {lab=plate1}
N 120 400 260 400 {lab=plate1}
C {lab_wire.sym} 180 400 0 0 {name=l7 lab=plate1}
C {capa.sym} 120 430 0 0 {name=Cwb1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 120 460 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 240 430 0 0 {name=Nsw1 model=nmos_lvt nfin=4 l=21n m=1}
N 260 400 260 400 {lab=plate1}
N 190 430 220 430 {lab=band1}
C {ipin.sym} 190 430 0 0 {name=p3 lab=band1}
N 260 430 290 430 {lab=vss}
C {lab_pin.sym} 290 430 0 1 {name=l9 lab=vss}
N 260 460 260 480 {lab=vss}
C {lab_pin.sym} 260 480 0 1 {name=l10 lab=vss}
N 0 600 30 600 {lab=node}
C {capa.sym} 60 600 3 0 {name=Cb2 value=\{12f*cscale\} m=1}
N 90 600 120 600 {lab=plate2}
N 120 600 260 600 {lab=plate2}
C {lab_wire.sym} 180 600 0 0 {name=l11 lab=plate2}
C {capa.sym} 120 630 0 0 {name=Cwb2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 120 660 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 240 630 0 0 {name=Nsw2 model=nmos_lvt nfin=8 l=21n m=1}
N 260 600 260 600 {lab=plate2}
N 190 630 220 630 {lab=band2}
C {ipin.sym} 190 630 0 0 {name=p4 lab=band2}
N 260 630 290 630 {lab=vss}
C {lab_pin.sym} 290 630 0 1 {name=l13 lab=vss}
N 260 660 260 680 {lab=vss}
C {lab_pin.sym} 260 680 0 1 {name=l14 lab=vss}
N 0 800 30 800 {lab=node}
C {capa.sym} 60 800 3 0 {name=Cb3 value=\{24f*cscale\} m=1}
N 90 800 120 800 {lab=plate3}
N 120 800 260 800 {lab=plate3}
C {lab_wire.sym} 180 800 0 0 {name=l15 lab=plate3}
C {capa.sym} 120 830 0 0 {name=Cwb3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 120 860 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 240 830 0 0 {name=Nsw3 model=nmos_lvt nfin=16 l=21n m=1}
N 260 800 260 800 {lab=plate3}
N 190 830 220 830 {lab=band3}
C {ipin.sym} 190 830 0 0 {name=p5 lab=band3}
N 260 830 290 830 {lab=vss}
C {lab_pin.sym} 290 830 0 1 {name=l17 lab=vss}
N 260 860 260 880 {lab=vss}
C {lab_pin.sym} 260 880 0 1 {name=l18 lab=vss}
N 0 1000 30 1000 {lab=node}
C {capa.sym} 60 1000 3 0 {name=Cb4 value=\{48f*cscale\} m=1}
N 90 1000 120 1000 {lab=plate4}
N 120 1000 260 1000 {lab=plate4}
C {lab_wire.sym} 180 1000 0 0 {name=l19 lab=plate4}
C {capa.sym} 120 1030 0 0 {name=Cwb4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 120 1060 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 240 1030 0 0 {name=Nsw4 model=nmos_lvt nfin=32 l=21n m=1}
N 260 1000 260 1000 {lab=plate4}
N 190 1030 220 1030 {lab=band4}
C {ipin.sym} 190 1030 0 0 {name=p6 lab=band4}
N 260 1030 290 1030 {lab=vss}
C {lab_pin.sym} 290 1030 0 1 {name=l21 lab=vss}
N 260 1060 260 1080 {lab=vss}
C {lab_pin.sym} 260 1080 0 1 {name=l22 lab=vss}
C {iopin.sym} 400 -100 0 0 {name=p7 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: one pseudo-differential stage of the ring, inb and outb the complements} -300 -420 0 0 0.3 0.3 {}
C {sym/pfet.sym} -240 -250 2 1 {name=Nrunp model=pmos_lvt nfin=108 l=21n m=1}
N -220 -280 -220 -310 {lab=vring}
C {iopin.sym} -220 -310 0 0 {name=p1 lab=vring}
N -320 -250 -260 -250 {lab=runb}
C {ipin.sym} -320 -250 0 0 {name=p2 lab=runb}
N -220 -250 -190 -250 {lab=vdd}
C {lab_pin.sym} -190 -250 0 1 {name=l1 lab=vdd}
C {sym/nfet.sym} -240 250 0 0 {name=Nrunn model=nmos_lvt nfin=72 l=21n m=1}
N -220 280 -220 310 {lab=vss}
C {lab_pin.sym} -220 310 0 1 {name=l2 lab=vss}
N -320 250 -260 250 {lab=run}
C {ipin.sym} -320 250 0 0 {name=p3 lab=run}
N -220 250 -190 250 {lab=vss}
C {lab_pin.sym} -190 250 0 1 {name=l3 lab=vss}
T {run devices shared by the two inverters, wide so that they add little delay or mismatch} -320 -400 0 0 0.25 0.25 {}
C {sym/pfet_split.sym} 20 -50 2 1 {name=Nfpb model=pmos_lvt nfin=6 l=32n m=12}
C {sym/nfet_split.sym} 20 50 0 0 {name=Nfnb model=nmos_lvt nfin=4 l=32n m=14}
N 0 -50 0 0 {lab=in}
N 0 0 0 50 {lab=in}
N 40 -20 40 0 {lab=outb}
N 40 0 40 20 {lab=outb}
N 40 -50 70 -50 {lab=vdd}
C {lab_pin.sym} 70 -50 0 1 {name=l4 lab=vdd}
N 40 50 70 50 {lab=vss}
C {lab_pin.sym} 70 50 0 1 {name=l5 lab=vss}
N 40 -80 40 -140 {lab=xp}
N 40 80 40 140 {lab=xn}
N -80 0 0 0 {lab=in}
C {ipin.sym} -80 0 0 0 {name=p4 lab=in}
N 40 0 140 0 {lab=outb}
C {opin.sym} 140 0 0 0 {name=p5 lab=outb}
C {sym/pfet_split.sym} 420 -50 2 1 {name=Nfp model=pmos_lvt nfin=6 l=32n m=12}
C {sym/nfet_split.sym} 420 50 0 0 {name=Nfn model=nmos_lvt nfin=4 l=32n m=14}
N 400 -50 400 0 {lab=inb}
N 400 0 400 50 {lab=inb}
N 440 -20 440 0 {lab=out}
N 440 0 440 20 {lab=out}
N 440 -50 470 -50 {lab=vdd}
C {lab_pin.sym} 470 -50 0 1 {name=l6 lab=vdd}
N 440 50 470 50 {lab=vss}
C {lab_pin.sym} 470 50 0 1 {name=l7 lab=vss}
N 440 -80 440 -140 {lab=xp}
N 440 80 440 140 {lab=xn}
N 320 0 400 0 {lab=inb}
C {ipin.sym} 320 0 0 0 {name=p6 lab=inb}
N 440 0 540 0 {lab=out}
C {opin.sym} 540 0 0 0 {name=p7 lab=out}
T {forward devices of 72 P and 56 N fins split as m = 12 of 6 and m = 14 of 4 fins, each instance with its own threshold offset, so that offsets average} -20 -200 0 0 0.25 0.25 {}
T {32 nm: at 42 nm their own capacitance took so much of the node that the bank could not reach 5.2 GHz at ss with doubled wire load} -20 -175 0 0 0.25 0.25 {}
N -220 -220 -220 -140 {lab=xp}
N -220 -140 -100 -140 {lab=xp}
N -100 -140 40 -140 {lab=xp}
N 40 -140 440 -140 {lab=xp}
C {lab_wire.sym} 300 -140 0 0 {name=l8 lab=xp}
C {capa.sym} -100 -110 0 0 {name=Cwp value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -100 -80 0 0 {name=l9 lab=vss}
N -220 220 -220 140 {lab=xn}
N -220 140 -100 140 {lab=xn}
N -100 140 40 140 {lab=xn}
N 40 140 440 140 {lab=xn}
C {lab_wire.sym} 300 140 0 0 {name=l10 lab=xn}
C {capa.sym} -100 170 0 0 {name=Cwn value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -100 200 0 0 {name=l11 lab=vss}
C {iopin.sym} 600 -300 0 0 {name=p8 lab=vdd}
C {iopin.sym} 600 -280 0 0 {name=p9 lab=vss}

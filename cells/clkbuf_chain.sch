v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -40 0 0 0 {name=p3 lab=in}
C {ipin.sym} -40 -220 0 0 {name=p4 lab=en}
C {iopin.sym} -40 140 0 0 {name=p5 lab=foot}
C {opin.sym} 600 0 0 0 {name=p6 lab=out}
T {8 instances per first stage. 15 mV per device is 10.6 mV of trip offset per instance, or 0.62 ps on the 17 mV/ps} -40 220 0 0 0.2 0.2 {}
T {ring edge at 4.5 GHz, which is 1.4 degrees per I-to-Q spacing. Averaging 8 brings it to 0.5 degrees.} -40 240 0 0 0.2 0.2 {}
C {sym/pfet_split.sym} 100 -80 2 1 {name=Nin_p model=pmos_lvt nfin=3 l=21n m=8}
C {sym/nfet_split.sym} 100 80 0 0 {name=Nin_n model=nmos_lvt nfin=3 l=21n m=8}
N -40 0 80 0 {lab=in}
N 80 -80 80 0 {lab=in}
N 80 0 80 80 {lab=in}
N 120 -50 120 0 {lab=mid}
N 120 0 120 50 {lab=mid}
C {lab_wire.sym} 180 0 0 0 {name=l1 lab=mid}
N 120 -110 120 -130 {lab=vdd}
C {lab_pin.sym} 120 -130 0 1 {name=l2 lab=vdd}
N 120 -80 150 -80 {lab=vdd}
C {lab_pin.sym} 150 -80 0 1 {name=l3 lab=vdd}
N 120 80 150 80 {lab=vss}
C {lab_pin.sym} 150 80 0 1 {name=l4 lab=vss}
N 120 110 120 140 {lab=foot}
N -40 140 120 140 {lab=foot}
T {holds mid high in standby} 180 -250 0 0 0.2 0.2 {}
C {sym/pfet.sym} 220 -80 2 1 {name=Nhold model=pmos_lvt nfin=1 l=21n}
N -40 -220 200 -220 {lab=en}
N 200 -220 200 -80 {lab=en}
N 240 -50 240 0 {lab=mid}
N 120 0 240 0 {lab=mid}
N 240 -110 240 -130 {lab=vdd}
C {lab_pin.sym} 240 -130 0 1 {name=l5 lab=vdd}
N 240 -80 270 -80 {lab=vdd}
C {lab_pin.sym} 270 -80 0 1 {name=l6 lab=vdd}
C {capa.sym} 300 30 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
N 240 0 300 0 {lab=mid}
C {lab_pin.sym} 300 60 0 0 {name=l7 lab=vss}
T {6 instances of 10 P and 8 N fins drive the 60 fF clock-tree load, split so that their drive offsets average too} 360 -170 0 0 0.2 0.2 {}
C {sym/pfet_split.sym} 420 -80 2 1 {name=Ndrv_p model=pmos_lvt nfin=10 l=21n m=6}
C {sym/nfet_split.sym} 420 80 0 0 {name=Ndrv_n model=nmos_lvt nfin=8 l=21n m=6}
N 300 0 400 0 {lab=mid}
N 400 -80 400 0 {lab=mid}
N 400 0 400 80 {lab=mid}
N 440 -50 440 0 {lab=out}
N 440 0 440 50 {lab=out}
N 440 -110 440 -130 {lab=vdd}
C {lab_pin.sym} 440 -130 0 1 {name=l8 lab=vdd}
N 440 -80 470 -80 {lab=vdd}
C {lab_pin.sym} 470 -80 0 1 {name=l9 lab=vdd}
N 440 110 440 130 {lab=vss}
C {lab_pin.sym} 440 130 0 1 {name=l10 lab=vss}
N 440 80 470 80 {lab=vss}
C {lab_pin.sym} 470 80 0 1 {name=l11 lab=vss}
C {capa.sym} 520 30 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
N 440 0 520 0 {lab=out}
N 520 0 600 0 {lab=out}
C {lab_pin.sym} 520 60 0 0 {name=l12 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -240 -40 0 0 {name=p3 lab=ph1}
C {ipin.sym} -240 200 0 0 {name=p4 lab=ph5}
C {ipin.sym} -240 440 0 0 {name=p5 lab=ph3}
C {ipin.sym} -240 680 0 0 {name=p6 lab=ph7}
C {ipin.sym} -240 840 0 0 {name=p7 lab=en}
C {opin.sym} 200 0 0 0 {name=p8 lab=ck_i}
C {opin.sym} 200 240 0 0 {name=p9 lab=ck_ib}
C {opin.sym} 200 480 0 0 {name=p10 lab=ck_q}
C {opin.sym} 200 720 0 0 {name=p11 lab=ck_qb}
T {four equal chains, one for each output} -240 -160 0 0 0.3 0.3 {}
C {clkbuf_chain.sym} 0 0 0 0 {name=xi}
N -240 -40 -80 -40 {lab=ph1}
N 80 0 200 0 {lab=ck_i}
N -140 0 -80 0 {lab=en}
N -100 40 -80 40 {lab=foot}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l2 lab=vss}
N -140 0 -140 240 {lab=en}
N -100 40 -100 280 {lab=foot}
C {clkbuf_chain.sym} 0 240 0 0 {name=xib}
N -240 200 -80 200 {lab=ph5}
N 80 240 200 240 {lab=ck_ib}
N -140 240 -80 240 {lab=en}
N -100 280 -80 280 {lab=foot}
C {lab_pin.sym} 0 160 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 320 0 1 {name=l4 lab=vss}
N -140 240 -140 480 {lab=en}
N -100 280 -100 520 {lab=foot}
C {clkbuf_chain.sym} 0 480 0 0 {name=xq}
N -240 440 -80 440 {lab=ph3}
N 80 480 200 480 {lab=ck_q}
N -140 480 -80 480 {lab=en}
N -100 520 -80 520 {lab=foot}
C {lab_pin.sym} 0 400 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 0 560 0 1 {name=l6 lab=vss}
N -140 480 -140 720 {lab=en}
N -100 520 -100 760 {lab=foot}
C {clkbuf_chain.sym} 0 720 0 0 {name=xqb}
N -240 680 -80 680 {lab=ph7}
N 80 720 200 720 {lab=ck_qb}
N -140 720 -80 720 {lab=en}
N -100 760 -80 760 {lab=foot}
C {lab_pin.sym} 0 640 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 0 800 0 1 {name=l8 lab=vss}
T {shared footer, en low stops every first stage and its offset moves all four rising outputs alike} -240 920 0 0 0.2 0.2 {}
N -140 720 -140 840 {lab=en}
N -240 840 -140 840 {lab=en}
C {sym/nfet.sym} -120 840 0 0 {name=Nfoot model=nmos_lvt nfin=48 l=21n}
N -100 760 -100 780 {lab=foot}
N -100 780 -100 810 {lab=foot}
C {lab_wire.sym} -100 780 0 0 {name=l9 lab=foot}
N -100 780 -20 780 {lab=foot}
N -20 780 -20 810 {lab=foot}
C {capa.sym} -20 840 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -20 870 0 0 {name=l10 lab=vss}
N -100 840 -70 840 {lab=vss}
C {lab_pin.sym} -70 840 0 1 {name=l11 lab=vss}
N -100 870 -100 890 {lab=vss}
C {lab_pin.sym} -100 890 0 1 {name=l12 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=iin}
C {opin.sym} -400 -140 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=preset}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=vsel0}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=vsel1}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=vmid}
C {ipin.sym} -400 -20 0 0 {name=p10 lab=vlo}
C {ipin.sym} -400 0 0 0 {name=p11 lab=vhi}
C {ipin.sym} -400 20 0 0 {name=p12 lab=ibhold}
T {loop filter: b = 50, R3 C3 near 6 wp (architecture, Loop sizing)} -20 -420 0 0 0.2 0.2 {}
C {capa.sym} 0 -300 0 0 {name=C2 value=\{0.9p*cscale\} m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=c2}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=vss}
C {res.sym} 100 -300 0 0 {name=R1 value=\{5k*rscale\} m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l3 lab=c2}
C {lab_pin.sym} 100 -270 0 1 {name=l4 lab=c1}
C {capa.sym} 100 -180 0 0 {name=C1 value=\{45p*cscale\} m=1}
C {lab_pin.sym} 100 -210 0 1 {name=l5 lab=c1}
C {lab_pin.sym} 100 -150 0 1 {name=l6 lab=vss}
C {res.sym} 200 -300 0 0 {name=R3 value=\{5k*rscale\} m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l7 lab=c2}
C {lab_pin.sym} 200 -270 0 1 {name=l8 lab=vctrl}
C {capa.sym} 200 -180 0 0 {name=C3 value=\{0.15p*cscale\} m=1}
C {lab_pin.sym} 200 -210 0 1 {name=l9 lab=vctrl}
C {lab_pin.sym} 200 -150 0 1 {name=l10 lab=vss}
T {hold T-switch, 32 fins: under 1 kohm for the 42 uA gm peak at ss} 380 -440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 400 -360 0 0 {name=Nhan model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 420 -390 0 1 {name=l11 lab=iin}
C {lab_pin.sym} 380 -360 0 0 {name=l12 lab=holdb}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=hmid}
C {lab_pin.sym} 420 -360 0 1 {name=l14 lab=vss}
C {sym/pfet.sym} 520 -360 0 0 {name=Nhap model=pmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 540 -390 0 1 {name=l15 lab=iin}
C {lab_pin.sym} 500 -360 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 540 -330 0 1 {name=l17 lab=hmid}
C {lab_pin.sym} 540 -360 0 1 {name=l18 lab=vdd}
C {sym/nfet.sym} 400 -240 0 0 {name=Nhbn model=nmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=hmid}
C {lab_pin.sym} 380 -240 0 0 {name=l20 lab=holdb}
C {lab_pin.sym} 420 -210 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 420 -240 0 1 {name=l22 lab=vss}
C {sym/pfet.sym} 520 -240 0 0 {name=Nhbp model=pmos_lvt nfin=32 l=21n}
C {lab_pin.sym} 540 -270 0 1 {name=l23 lab=hmid}
C {lab_pin.sym} 500 -240 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 540 -210 0 1 {name=l25 lab=c2}
C {lab_pin.sym} 540 -240 0 1 {name=l26 lab=vdd}
T {2 fins: shunt carries leakage only} 640 -140 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 -120 0 0 {name=Nhs model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 660 -150 0 1 {name=l27 lab=hmid}
C {lab_pin.sym} 620 -120 0 0 {name=l28 lab=hold}
C {lab_pin.sym} 660 -90 0 1 {name=l29 lab=hbuf}
C {lab_pin.sym} 660 -120 0 1 {name=l30 lab=vss}
T {4 fins: holdb drives 64 fins of gate} 380 -40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 400 20 0 0 {name=Nhip model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 420 -10 0 1 {name=l31 lab=holdb}
C {lab_pin.sym} 380 20 0 0 {name=l32 lab=hold}
C {lab_pin.sym} 420 50 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 420 20 0 1 {name=l34 lab=vdd}
C {sym/nfet.sym} 400 140 0 0 {name=Nhin model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 420 110 0 1 {name=l35 lab=holdb}
C {lab_pin.sym} 380 140 0 0 {name=l36 lab=hold}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l38 lab=vss}
T {tap select, 64 fins: under 1 us to 1 mV on 54 pF at ss} 780 -440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 -360 0 0 {name=Nslo model=nmos_lvt nfin=64 l=21n}
C {lab_pin.sym} 820 -390 0 1 {name=l39 lab=vtap}
C {lab_pin.sym} 780 -360 0 0 {name=l40 lab=vsel0}
C {lab_pin.sym} 820 -330 0 1 {name=l41 lab=vlo}
C {lab_pin.sym} 820 -360 0 1 {name=l42 lab=vss}
C {sym/nfet.sym} 920 -360 0 0 {name=Nshi model=nmos_lvt nfin=64 l=21n}
C {lab_pin.sym} 940 -390 0 1 {name=l43 lab=vtap}
C {lab_pin.sym} 900 -360 0 0 {name=l44 lab=vsel1}
C {lab_pin.sym} 940 -330 0 1 {name=l45 lab=vhi}
C {lab_pin.sym} 940 -360 0 1 {name=l46 lab=vss}
T {128 fins each: two in series at Vsg 0.3 V} 780 -300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 -240 0 0 {name=Nsm0 model=pmos_lvt nfin=128 l=21n}
C {lab_pin.sym} 820 -270 0 1 {name=l47 lab=psel}
C {lab_pin.sym} 780 -240 0 0 {name=l48 lab=vsel0}
C {lab_pin.sym} 820 -210 0 1 {name=l49 lab=vmid}
C {lab_pin.sym} 820 -240 0 1 {name=l50 lab=vdd}
C {sym/pfet.sym} 920 -240 0 0 {name=Nsm1 model=pmos_lvt nfin=128 l=21n}
C {lab_pin.sym} 940 -270 0 1 {name=l51 lab=vtap}
C {lab_pin.sym} 900 -240 0 0 {name=l52 lab=vsel1}
C {lab_pin.sym} 940 -210 0 1 {name=l53 lab=psel}
C {lab_pin.sym} 940 -240 0 1 {name=l54 lab=vdd}
T {preset T-switch, same size as the tap select} 780 -160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 800 -100 0 0 {name=Npo model=nmos_lvt nfin=64 l=21n}
C {lab_pin.sym} 820 -130 0 1 {name=l55 lab=pmid}
C {lab_pin.sym} 780 -100 0 0 {name=l56 lab=preset}
C {lab_pin.sym} 820 -70 0 1 {name=l57 lab=vtap}
C {lab_pin.sym} 820 -100 0 1 {name=l58 lab=vss}
C {sym/nfet.sym} 920 -100 0 0 {name=Npc1 model=nmos_lvt nfin=64 l=21n}
C {lab_pin.sym} 940 -130 0 1 {name=l59 lab=c1}
C {lab_pin.sym} 900 -100 0 0 {name=l60 lab=preset}
C {lab_pin.sym} 940 -70 0 1 {name=l61 lab=pmid}
C {lab_pin.sym} 940 -100 0 1 {name=l62 lab=vss}
T {8 fins: C2 only} 1040 -160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 -100 0 0 {name=Npc2 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1060 -130 0 1 {name=l63 lab=c2}
C {lab_pin.sym} 1020 -100 0 0 {name=l64 lab=preset}
C {lab_pin.sym} 1060 -70 0 1 {name=l65 lab=pmid}
C {lab_pin.sym} 1060 -100 0 1 {name=l66 lab=vss}
T {2 fins: shunt carries leakage only} 780 -20 0 0 0.2 0.2 {}
C {sym/pfet.sym} 800 40 0 0 {name=Nps model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 820 10 0 1 {name=l67 lab=pmid}
C {lab_pin.sym} 780 40 0 0 {name=l68 lab=preset}
C {lab_pin.sym} 820 70 0 1 {name=l69 lab=hbuf}
C {lab_pin.sym} 820 40 0 1 {name=l70 lab=vdd}
T {hold buffer: 1 uA tail, l=42n for output resistance} 1180 -440 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1200 -360 0 0 {name=Nbd model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1220 -390 0 1 {name=l71 lab=ibhold}
C {lab_pin.sym} 1180 -360 0 0 {name=l72 lab=ibhold}
C {lab_pin.sym} 1220 -330 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 -360 0 1 {name=l74 lab=vss}
C {sym/nfet.sym} 1320 -360 0 0 {name=Nbm model=nmos_lvt nfin=1 l=42n}
C {lab_pin.sym} 1340 -390 0 1 {name=l75 lab=bp}
C {lab_pin.sym} 1300 -360 0 0 {name=l76 lab=ibhold}
C {lab_pin.sym} 1340 -330 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1340 -360 0 1 {name=l78 lab=vss}
C {sym/pfet.sym} 1440 -360 0 0 {name=Nbpd model=pmos_lvt nfin=1 l=42n}
C {lab_pin.sym} 1460 -390 0 1 {name=l79 lab=bp}
C {lab_pin.sym} 1420 -360 0 0 {name=l80 lab=bp}
C {lab_pin.sym} 1460 -330 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1460 -360 0 1 {name=l82 lab=vdd}
C {sym/pfet.sym} 1560 -360 0 0 {name=Nbt model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1580 -390 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1540 -360 0 0 {name=l84 lab=bp}
C {lab_pin.sym} 1580 -330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1580 -360 0 1 {name=l86 lab=vdd}
T {PMOS pair, 4 fins in weak inversion: follows vctrl from 0.17 to 0.41 V at ss} 1180 -300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1200 -240 0 0 {name=Nbia model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 1220 -270 0 1 {name=l87 lab=ld}
C {lab_pin.sym} 1180 -240 0 0 {name=l88 lab=vctrl}
C {lab_pin.sym} 1220 -210 0 1 {name=l89 lab=tail}
C {lab_pin.sym} 1220 -240 0 1 {name=l90 lab=vdd}
C {sym/pfet.sym} 1320 -240 0 0 {name=Nbib model=pmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 1340 -270 0 1 {name=l91 lab=hbuf}
C {lab_pin.sym} 1300 -240 0 0 {name=l92 lab=hbuf}
C {lab_pin.sym} 1340 -210 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 1340 -240 0 1 {name=l94 lab=vdd}
C {sym/nfet.sym} 1200 -120 0 0 {name=Nbla model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1220 -150 0 1 {name=l95 lab=ld}
C {lab_pin.sym} 1180 -120 0 0 {name=l96 lab=ld}
C {lab_pin.sym} 1220 -90 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l98 lab=vss}
C {sym/nfet.sym} 1320 -120 0 0 {name=Nblb model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 1340 -150 0 1 {name=l99 lab=hbuf}
C {lab_pin.sym} 1300 -120 0 0 {name=l100 lab=ld}
C {lab_pin.sym} 1340 -90 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1340 -120 0 1 {name=l102 lab=vss}
T {wire load on every local net} -20 240 0 0 0.2 0.2 {}
C {capa.sym} 0 320 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 290 0 1 {name=l103 lab=vctrl}
C {lab_pin.sym} 0 350 0 1 {name=l104 lab=vss}
C {capa.sym} 100 320 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 100 290 0 1 {name=l105 lab=c2}
C {lab_pin.sym} 100 350 0 1 {name=l106 lab=vss}
C {capa.sym} 200 320 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 290 0 1 {name=l107 lab=c1}
C {lab_pin.sym} 200 350 0 1 {name=l108 lab=vss}
C {capa.sym} 300 320 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 300 290 0 1 {name=l109 lab=hmid}
C {lab_pin.sym} 300 350 0 1 {name=l110 lab=vss}
C {capa.sym} 400 320 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 400 290 0 1 {name=l111 lab=holdb}
C {lab_pin.sym} 400 350 0 1 {name=l112 lab=vss}
C {capa.sym} 500 320 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 500 290 0 1 {name=l113 lab=hbuf}
C {lab_pin.sym} 500 350 0 1 {name=l114 lab=vss}
C {capa.sym} 600 320 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 600 290 0 1 {name=l115 lab=vtap}
C {lab_pin.sym} 600 350 0 1 {name=l116 lab=vss}
C {capa.sym} 700 320 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 700 290 0 1 {name=l117 lab=psel}
C {lab_pin.sym} 700 350 0 1 {name=l118 lab=vss}
C {capa.sym} 0 440 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 410 0 1 {name=l119 lab=pmid}
C {lab_pin.sym} 0 470 0 1 {name=l120 lab=vss}
C {capa.sym} 100 440 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 100 410 0 1 {name=l121 lab=bp}
C {lab_pin.sym} 100 470 0 1 {name=l122 lab=vss}
C {capa.sym} 200 440 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 410 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 200 470 0 1 {name=l124 lab=vss}
C {capa.sym} 300 440 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 300 410 0 1 {name=l125 lab=ld}
C {lab_pin.sym} 300 470 0 1 {name=l126 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} -100 -360 0 0 {name=p3 lab=iin}
C {opin.sym} 590 -180 0 0 {name=p4 lab=vctrl}
C {opin.sym} 860 0 0 0 {name=p5 lab=vtune}
C {ipin.sym} -500 -440 0 0 {name=p6 lab=hold}
C {ipin.sym} -500 -410 0 0 {name=p7 lab=preset}
C {ipin.sym} -500 -380 0 0 {name=p8 lab=vsel0}
C {ipin.sym} -500 -350 0 0 {name=p9 lab=vsel1}
C {ipin.sym} -300 340 0 0 {name=p10 lab=vmid}
C {ipin.sym} -300 260 0 0 {name=p11 lab=vlo}
C {ipin.sym} -300 300 0 0 {name=p12 lab=vhi}
C {ipin.sym} 840 -160 0 0 {name=p13 lab=ibhold}
T {loop filter: b = 50, R3 C3 near 6 wp (architecture, Loop sizing)} 160 -220 0 0 0.2 0.2 {}
T {hold T-switch, 32 fins: under 1 kohm for the 42 uA gm peak at ss} -60 -420 0 0 0.2 0.2 {}
T {in hold every device on vctrl sits at Vgs of -0.3 V or below, with its far side driven to vctrl by the hold buffer} -500 -560 0 0 0.25 0.25 {}
C {sym/nfet.sym} 0 -300 0 0 {name=Nhan model=nmos_lvt nfin=32 l=21n}
C {sym/pfet.sym} 100 -300 0 1 {name=Nhap model=pmos_lvt nfin=32 l=21n}
C {sym/nfet.sym} 0 -180 0 0 {name=Nhbn model=nmos_lvt nfin=32 l=21n}
C {sym/pfet.sym} 100 -180 0 1 {name=Nhbp model=pmos_lvt nfin=32 l=21n}
N -100 -360 80 -360 {lab=iin}
N 20 -360 20 -330 {lab=iin}
N 80 -360 80 -330 {lab=iin}
N 20 -270 20 -210 {lab=hmid}
N 80 -270 80 -210 {lab=hmid}
N 20 -240 80 -240 {lab=hmid}
N 80 -240 280 -240 {lab=hmid}
C {lab_wire.sym} 200 -240 0 0 {name=l1 lab=hmid}
N 20 -150 20 -120 {lab=c2}
N 80 -150 80 -120 {lab=c2}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=holdb}
C {lab_pin.sym} -20 -180 0 0 {name=l3 lab=holdb}
C {lab_pin.sym} 120 -300 0 1 {name=l4 lab=hold}
C {lab_pin.sym} 120 -180 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 80 -300 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 80 -180 0 0 {name=l9 lab=vdd}
T {2 fins: shunt carries leakage only} 300 -290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 -200 0 0 {name=Nhs model=nmos_lvt nfin=2 l=21n}
N 280 -240 280 -230 {lab=hmid}
C {lab_pin.sym} 240 -200 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 280 -200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 280 -170 0 1 {name=l12 lab=hbuf}
C {capa.sym} 340 -210 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
N 280 -240 340 -240 {lab=hmid}
C {lab_pin.sym} 340 -180 0 1 {name=l13 lab=vss}
N 20 -120 400 -120 {lab=c2}
C {lab_wire.sym} 120 -120 0 0 {name=l14 lab=c2}
C {capa.sym} 160 -90 0 0 {name=C2 value=\{0.9p*cscale\} m=1}
C {lab_pin.sym} 160 -60 0 0 {name=l15 lab=vss}
C {capa.sym} 200 -90 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 -60 0 1 {name=l16 lab=vss}
C {res.sym} 260 -90 0 0 {name=R1 value=\{5k*rscale\} m=1}
N 260 -60 260 -20 {lab=c1}
C {lab_wire.sym} 260 -45 0 0 {name=l17 lab=c1}
C {capa.sym} 260 10 0 0 {name=C1 value=\{45p*cscale\} m=1}
C {lab_pin.sym} 260 40 0 0 {name=l18 lab=vss}
N 260 -40 480 -40 {lab=c1}
C {capa.sym} 300 -10 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 300 20 0 1 {name=l19 lab=vss}
C {res.sym} 430 -120 3 0 {name=R3 value=\{5k*rscale\} m=1}
N 460 -120 720 -120 {lab=vctrl}
N 590 -180 590 -120 {lab=vctrl}
C {capa.sym} 520 -90 0 0 {name=C3 value=\{0.15p*cscale\} m=1}
C {lab_pin.sym} 520 -60 0 0 {name=l20 lab=vss}
C {capa.sym} 560 -90 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 560 -60 0 1 {name=l21 lab=vss}
T {ring header gate on its own switch, 16 fins: the header's gate current stays off vctrl in hold} 620 -170 0 0 0.2 0.2 {}
C {sym/nfet.sym} 640 -60 0 0 {name=Ntun model=nmos_lvt nfin=16 l=21n}
C {sym/pfet.sym} 740 -60 0 1 {name=Ntup model=pmos_lvt nfin=16 l=21n}
N 660 -120 660 -90 {lab=vctrl}
N 720 -120 720 -90 {lab=vctrl}
C {lab_pin.sym} 620 -60 0 0 {name=l22 lab=holdb}
C {lab_pin.sym} 760 -60 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 660 -60 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 720 -60 0 0 {name=l25 lab=vdd}
N 660 -30 660 0 {lab=vtune}
N 720 -30 720 0 {lab=vtune}
N 660 0 860 0 {lab=vtune}
T {2 fins: holds the header gate at the buffered vctrl} 700 110 0 0 0.2 0.2 {}
C {sym/nfet.sym} 760 60 0 0 {name=Ntus model=nmos_lvt nfin=2 l=21n}
N 780 0 780 30 {lab=vtune}
C {lab_pin.sym} 740 60 0 0 {name=l26 lab=hold}
C {lab_pin.sym} 780 60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 780 90 0 1 {name=l28 lab=hbuf}
C {capa.sym} 830 30 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 830 60 0 1 {name=l29 lab=vss}
T {4 fins: holdb drives 112 fins of gate} -260 -420 0 0 0.2 0.2 {}
C {sym/pfet.sym} -200 -330 2 1 {name=Nhip model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} -200 -240 0 0 {name=Nhin model=nmos_lvt nfin=4 l=21n}
N -220 -330 -220 -240 {lab=hold}
N -220 -285 -250 -285 {lab=hold}
C {lab_pin.sym} -250 -285 0 0 {name=l30 lab=hold}
N -180 -360 -180 -380 {lab=vdd}
C {lab_pin.sym} -180 -380 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -180 -330 0 1 {name=l32 lab=vdd}
N -180 -300 -180 -270 {lab=holdb}
N -180 -285 -120 -285 {lab=holdb}
C {lab_pin.sym} -120 -285 0 1 {name=l33 lab=holdb}
C {lab_pin.sym} -180 -240 0 1 {name=l34 lab=vss}
N -180 -210 -180 -190 {lab=vss}
C {lab_pin.sym} -180 -190 0 1 {name=l35 lab=vss}
C {capa.sym} -140 -225 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
N -140 -285 -140 -255 {lab=holdb}
C {lab_pin.sym} -140 -195 0 0 {name=l36 lab=vss}
T {tap select, 192 fins: 50 mV settles to 1 mV in about 110 ns on 54 pF at ss} -60 120 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 200 0 0 {name=Nslo model=nmos_lvt nfin=192 l=21n}
C {sym/nfet.sym} 120 200 0 0 {name=Nshi model=nmos_lvt nfin=192 l=21n}
C {sym/nfet.sym} 240 200 0 0 {name=Nsmid model=nmos_lvt nfin=192 l=21n}
N 20 150 540 150 {lab=vtap}
C {lab_wire.sym} 440 150 0 0 {name=l37 lab=vtap}
N 20 150 20 170 {lab=vtap}
N 140 150 140 170 {lab=vtap}
N 260 150 260 170 {lab=vtap}
N 20 230 20 260 {lab=vlo}
N -300 260 20 260 {lab=vlo}
N 140 230 140 300 {lab=vhi}
N -300 300 140 300 {lab=vhi}
N 260 230 260 340 {lab=vmid}
N -300 340 260 340 {lab=vmid}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=vsel0}
C {lab_pin.sym} 100 200 0 0 {name=l39 lab=vsel1}
N 200 590 200 200 {lab=selmid}
N 200 200 220 200 {lab=selmid}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 140 200 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 260 200 0 1 {name=l42 lab=vss}
C {capa.sym} 320 180 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 320 210 0 1 {name=l43 lab=vss}
T {vmid is selected by an NMOS on the NOR of vsel1:vsel0, because a PMOS passes 0.3 V poorly} -60 380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 450 2 1 {name=Nnp0 model=pmos_lvt nfin=4 l=21n}
C {sym/pfet.sym} 0 540 2 1 {name=Nnp1 model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 0 640 0 0 {name=Nnn0 model=nmos_lvt nfin=2 l=21n}
C {sym/nfet.sym} 120 640 0 0 {name=Nnn1 model=nmos_lvt nfin=2 l=21n}
N 20 420 20 400 {lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l47 lab=vsel0}
C {lab_pin.sym} -20 540 0 0 {name=l48 lab=vsel1}
C {lab_pin.sym} -20 640 0 0 {name=l49 lab=vsel0}
C {lab_pin.sym} 100 640 0 0 {name=l50 lab=vsel1}
N 20 480 20 510 {lab=nora}
N 20 495 60 495 {lab=nora}
C {lab_wire.sym} 45 495 0 0 {name=l51 lab=nora}
C {capa.sym} 60 525 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 60 555 0 1 {name=l52 lab=vss}
N 20 570 20 610 {lab=selmid}
N 20 590 200 590 {lab=selmid}
N 140 590 140 610 {lab=selmid}
C {lab_wire.sym} 170 590 0 0 {name=l53 lab=selmid}
C {lab_pin.sym} 20 640 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 140 640 0 1 {name=l55 lab=vss}
N 20 670 20 690 {lab=vss}
C {lab_pin.sym} 20 690 0 1 {name=l56 lab=vss}
N 140 670 140 690 {lab=vss}
C {lab_pin.sym} 140 690 0 1 {name=l57 lab=vss}
N 200 450 240 450 {lab=selmid}
C {capa.sym} 240 480 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 240 510 0 1 {name=l58 lab=vss}
T {preset T-switch, same size as the tap select} 380 -20 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 100 0 0 {name=Npo model=nmos_lvt nfin=192 l=21n}
N 540 130 540 150 {lab=vtap}
N 540 70 540 40 {lab=pmid}
C {lab_pin.sym} 500 100 0 0 {name=l59 lab=preset}
C {lab_pin.sym} 540 100 0 1 {name=l60 lab=vss}
C {sym/nfet.sym} 460 10 0 0 {name=Npc1 model=nmos_lvt nfin=192 l=21n}
N 480 -40 480 -20 {lab=c1}
C {lab_pin.sym} 440 10 0 0 {name=l61 lab=preset}
C {lab_pin.sym} 480 10 0 1 {name=l62 lab=vss}
T {8 fins: C2 only} 320 50 0 0 0.2 0.2 {}
C {sym/nfet.sym} 340 10 0 0 {name=Npc2 model=nmos_lvt nfin=8 l=21n}
N 360 -120 360 -20 {lab=c2}
C {lab_pin.sym} 320 10 0 0 {name=l63 lab=preset}
C {lab_pin.sym} 360 10 0 1 {name=l64 lab=vss}
N 360 40 700 40 {lab=pmid}
C {lab_wire.sym} 600 40 0 0 {name=l65 lab=pmid}
T {2 fins: shunt carries leakage only} 600 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 90 0 0 {name=Nps model=pmos_lvt nfin=2 l=21n}
N 660 40 660 60 {lab=pmid}
C {lab_pin.sym} 620 90 0 0 {name=l66 lab=preset}
C {lab_pin.sym} 660 90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 660 120 0 1 {name=l68 lab=hbuf}
C {capa.sym} 700 70 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 700 100 0 1 {name=l69 lab=vss}
T {hold buffer: 1 uA tail, l=42n for output resistance} 860 -480 0 0 0.2 0.2 {}
T {PMOS pair, 4 fins in weak inversion: follows vctrl from 0.17 to 0.41 V at ss} 860 -455 0 0 0.2 0.2 {}
C {sym/nfet.sym} 900 -100 0 0 {name=Nbd model=nmos_lvt nfin=2 l=42n}
C {sym/nfet.sym} 1000 -100 0 0 {name=Nbm model=nmos_lvt nfin=1 l=42n}
N 840 -160 920 -160 {lab=ibhold}
N 920 -160 920 -130 {lab=ibhold}
N 880 -100 860 -100 {lab=ibhold}
N 860 -100 860 -145 {lab=ibhold}
N 860 -145 920 -145 {lab=ibhold}
N 920 -145 960 -145 {lab=ibhold}
N 960 -145 960 -100 {lab=ibhold}
N 960 -100 980 -100 {lab=ibhold}
C {lab_pin.sym} 920 -100 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 920 -70 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l73 lab=vss}
C {sym/pfet.sym} 1000 -250 2 1 {name=Nbpd model=pmos_lvt nfin=1 l=42n}
C {sym/pfet.sym} 1100 -250 2 1 {name=Nbt model=pmos_lvt nfin=2 l=42n}
N 1020 -220 1020 -130 {lab=bp}
C {lab_wire.sym} 1020 -160 0 0 {name=l74 lab=bp}
N 980 -250 960 -250 {lab=bp}
N 960 -250 960 -180 {lab=bp}
N 960 -180 1020 -180 {lab=bp}
N 1020 -180 1060 -180 {lab=bp}
N 1060 -180 1060 -250 {lab=bp}
N 1060 -250 1080 -250 {lab=bp}
C {lab_pin.sym} 1020 -280 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 -250 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1120 -280 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1120 -250 0 1 {name=l78 lab=vdd}
N 960 -215 940 -215 {lab=bp}
C {capa.sym} 940 -245 2 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 940 -275 0 0 {name=l79 lab=vss}
C {sym/pfet.sym} 1100 -150 2 1 {name=Nbia model=pmos_lvt nfin=4 l=42n}
C {sym/pfet.sym} 1220 -150 2 1 {name=Nbib model=pmos_lvt nfin=4 l=42n}
N 1120 -220 1120 -180 {lab=tail}
N 1120 -200 1240 -200 {lab=tail}
N 1240 -200 1240 -180 {lab=tail}
C {lab_wire.sym} 1200 -200 0 0 {name=l80 lab=tail}
N 1180 -200 1180 -230 {lab=tail}
C {capa.sym} 1180 -260 2 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1180 -290 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1080 -150 0 0 {name=l82 lab=vctrl}
C {lab_pin.sym} 1120 -150 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1240 -150 0 1 {name=l84 lab=vdd}
C {sym/nfet.sym} 1100 -40 0 0 {name=Nbla model=nmos_lvt nfin=2 l=42n}
C {sym/nfet.sym} 1220 -40 0 0 {name=Nblb model=nmos_lvt nfin=2 l=42n}
N 1120 -120 1120 -70 {lab=ld}
N 1080 -40 1070 -40 {lab=ld}
N 1070 -40 1070 -95 {lab=ld}
N 1070 -95 1120 -95 {lab=ld}
N 1120 -95 1180 -95 {lab=ld}
N 1180 -95 1180 -40 {lab=ld}
N 1180 -40 1200 -40 {lab=ld}
C {lab_wire.sym} 1150 -95 0 0 {name=l85 lab=ld}
C {lab_pin.sym} 1120 -40 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1120 -10 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1240 -40 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1240 -10 0 1 {name=l89 lab=vss}
N 1070 -70 1040 -70 {lab=ld}
C {capa.sym} 1040 -40 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 -10 0 0 {name=l90 lab=vss}
N 1240 -120 1240 -70 {lab=hbuf}
N 1200 -150 1200 -110 {lab=hbuf}
N 1200 -110 1240 -110 {lab=hbuf}
N 1240 -85 1320 -85 {lab=hbuf}
C {lab_pin.sym} 1320 -85 0 1 {name=l91 lab=hbuf}
C {capa.sym} 1290 -55 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1290 -25 0 1 {name=l92 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=en}
C {opin.sym} -400 -140 0 0 {name=p4 lab=ibgm}
C {opin.sym} -400 -120 0 0 {name=p5 lab=ibcp}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ibhold}
C {opin.sym} -400 -80 0 0 {name=p7 lab=vmid}
C {opin.sym} -400 -60 0 0 {name=p8 lab=vlo}
C {opin.sym} -400 -40 0 0 {name=p9 lab=vhi}
T {beta multiplier near weak inversion: 1 uA, close to n Vt ln(8) / R} -20 -440 0 0 0.2 0.2 {}
T {l=42n in every mirror: at l=21n DIBL moves a copy 25 % over 0.2 V} -20 -420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -340 0 0 {name=Ncp1 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=na}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=vdd}
C {sym/pfet.sym} 120 -340 0 0 {name=Ncp2 model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 140 -370 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 100 -340 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 140 -310 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 140 -340 0 1 {name=l8 lab=vdd}
C {sym/nfet.sym} 0 -220 0 0 {name=Nc1 model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 20 -250 0 1 {name=l9 lab=na}
C {lab_pin.sym} -20 -220 0 0 {name=l10 lab=na}
C {lab_pin.sym} 20 -190 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=vss}
T {16 fins against 2: K = 8} 100 -160 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -220 0 0 {name=Nc2 model=nmos_lvt nfin=16 l=42n}
C {lab_pin.sym} 140 -250 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 100 -220 0 0 {name=l14 lab=na}
C {lab_pin.sym} 140 -190 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 140 -220 0 1 {name=l16 lab=vss}
T {66 kohm sets 6.0 uA on ibgm at tt} 100 -60 0 0 0.2 0.2 {}
C {res.sym} 140 -100 0 0 {name=Rc value=\{66k*rscale\} m=1}
C {lab_pin.sym} 140 -130 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 140 -70 0 1 {name=l18 lab=vss}
T {start-up: su high only while na is low} 280 -440 0 0 0.2 0.2 {}
C {res.sym} 300 -340 0 0 {name=Rsu value=\{2Meg*rscale\} m=1}
C {lab_pin.sym} 300 -370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 300 -310 0 1 {name=l20 lab=su}
T {2 fins hold su near 0 in operation, so Nsui sits near Vgs = -0.25 V} 280 -290 0 0 0.2 0.2 {}
C {sym/nfet.sym} 300 -220 0 0 {name=Nsus model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 320 -250 0 1 {name=l21 lab=su}
C {lab_pin.sym} 280 -220 0 0 {name=l22 lab=na}
C {lab_pin.sym} 320 -190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -220 0 1 {name=l24 lab=vss}
C {sym/nfet.sym} 420 -220 0 0 {name=Nsui model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 440 -250 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 400 -220 0 0 {name=l26 lab=su}
C {lab_pin.sym} 440 -190 0 1 {name=l27 lab=na}
C {lab_pin.sym} 440 -220 0 1 {name=l28 lab=vss}
T {outputs: 12, 10 and 2 fins copy the 2-fin, 1 uA core unit} 580 -440 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 -340 0 0 {name=Nog model=pmos_lvt nfin=12 l=42n}
C {lab_pin.sym} 620 -370 0 1 {name=l29 lab=gmd}
C {lab_pin.sym} 580 -340 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 620 -310 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 -340 0 1 {name=l32 lab=vdd}
C {sym/pfet.sym} 720 -340 0 0 {name=Noc model=pmos_lvt nfin=10 l=42n}
C {lab_pin.sym} 740 -370 0 1 {name=l33 lab=cpd}
C {lab_pin.sym} 700 -340 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 740 -310 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 -340 0 1 {name=l36 lab=vdd}
C {sym/pfet.sym} 840 -340 0 0 {name=Noh model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 860 -370 0 1 {name=l37 lab=ibhold}
C {lab_pin.sym} 820 -340 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 860 -310 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 860 -340 0 1 {name=l40 lab=vdd}
T {8 fins: drain-side switch drops a few mV at 6 uA} 580 -290 0 0 0.2 0.2 {}
C {sym/pfet.sym} 600 -220 0 0 {name=Nsg model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 620 -250 0 1 {name=l41 lab=ibgm}
C {lab_pin.sym} 580 -220 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 620 -190 0 1 {name=l43 lab=gmd}
C {lab_pin.sym} 620 -220 0 1 {name=l44 lab=vdd}
C {sym/pfet.sym} 720 -220 0 0 {name=Nsc model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 740 -250 0 1 {name=l45 lab=ibcp}
C {lab_pin.sym} 700 -220 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 740 -190 0 1 {name=l47 lab=cpd}
C {lab_pin.sym} 740 -220 0 1 {name=l48 lab=vdd}
C {sym/pfet.sym} 600 -80 0 0 {name=Nip model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 -110 0 1 {name=l49 lab=enb}
C {lab_pin.sym} 580 -80 0 0 {name=l50 lab=en}
C {lab_pin.sym} 620 -50 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 -80 0 1 {name=l52 lab=vdd}
C {sym/nfet.sym} 600 40 0 0 {name=Nin model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 620 10 0 1 {name=l53 lab=enb}
C {lab_pin.sym} 580 40 0 0 {name=l54 lab=en}
C {lab_pin.sym} 620 70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 40 0 1 {name=l56 lab=vss}
T {string of 14 x 350 ohm: taps at 5, 6 and 7 fourteenths of vdd} 980 -440 0 0 0.2 0.2 {}
C {res.sym} 1000 -340 0 0 {name=Rtop value=\{2450*rscale\} m=1}
C {lab_pin.sym} 1000 -370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1000 -310 0 1 {name=l58 lab=vhi}
C {res.sym} 1000 -220 0 0 {name=Rhm value=\{350*rscale\} m=1}
C {lab_pin.sym} 1000 -250 0 1 {name=l59 lab=vhi}
C {lab_pin.sym} 1000 -190 0 1 {name=l60 lab=vmid}
C {res.sym} 1000 -100 0 0 {name=Rml value=\{350*rscale\} m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l61 lab=vmid}
C {lab_pin.sym} 1000 -70 0 1 {name=l62 lab=vlo}
T {1750 ohm less the switch} 1060 -20 0 0 0.2 0.2 {}
C {res.sym} 1000 20 0 0 {name=Rlb value=\{1610*rscale\} m=1}
C {lab_pin.sym} 1000 -10 0 1 {name=l63 lab=vlo}
C {lab_pin.sym} 1000 50 0 1 {name=l64 lab=sb}
T {40 fins: 140 ohm, off with en low so the taps rise to vdd} 1060 100 0 0 0.2 0.2 {}
C {sym/nfet.sym} 980 160 0 0 {name=Nsw model=nmos_lvt nfin=40 l=21n}
C {lab_pin.sym} 1000 130 0 1 {name=l65 lab=sb}
C {lab_pin.sym} 960 160 0 0 {name=l66 lab=en}
C {lab_pin.sym} 1000 190 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1000 160 0 1 {name=l68 lab=vss}
T {wire load on every local net} -20 260 0 0 0.2 0.2 {}
C {capa.sym} 0 340 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 310 0 1 {name=l69 lab=na}
C {lab_pin.sym} 0 370 0 1 {name=l70 lab=vss}
C {capa.sym} 100 340 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 100 310 0 1 {name=l71 lab=pb}
C {lab_pin.sym} 100 370 0 1 {name=l72 lab=vss}
C {capa.sym} 200 340 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 310 0 1 {name=l73 lab=nr}
C {lab_pin.sym} 200 370 0 1 {name=l74 lab=vss}
C {capa.sym} 300 340 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 300 310 0 1 {name=l75 lab=su}
C {lab_pin.sym} 300 370 0 1 {name=l76 lab=vss}
C {capa.sym} 400 340 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 400 310 0 1 {name=l77 lab=gmd}
C {lab_pin.sym} 400 370 0 1 {name=l78 lab=vss}
C {capa.sym} 500 340 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 500 310 0 1 {name=l79 lab=cpd}
C {lab_pin.sym} 500 370 0 1 {name=l80 lab=vss}
C {capa.sym} 600 340 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 600 310 0 1 {name=l81 lab=enb}
C {lab_pin.sym} 600 370 0 1 {name=l82 lab=vss}
C {capa.sym} 700 340 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 700 310 0 1 {name=l83 lab=sb}
C {lab_pin.sym} 700 370 0 1 {name=l84 lab=vss}
C {capa.sym} 0 460 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 430 0 1 {name=l85 lab=ibgm}
C {lab_pin.sym} 0 490 0 1 {name=l86 lab=vss}
C {capa.sym} 100 460 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 100 430 0 1 {name=l87 lab=ibcp}
C {lab_pin.sym} 100 490 0 1 {name=l88 lab=vss}
C {capa.sym} 200 460 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 430 0 1 {name=l89 lab=ibhold}
C {lab_pin.sym} 200 490 0 1 {name=l90 lab=vss}
C {capa.sym} 300 460 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 300 430 0 1 {name=l91 lab=vmid}
C {lab_pin.sym} 300 490 0 1 {name=l92 lab=vss}
C {capa.sym} 400 460 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 400 430 0 1 {name=l93 lab=vlo}
C {lab_pin.sym} 400 490 0 1 {name=l94 lab=vss}
C {capa.sym} 500 460 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 500 430 0 1 {name=l95 lab=vhi}
C {lab_pin.sym} 500 490 0 1 {name=l96 lab=vss}

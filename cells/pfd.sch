v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kit flip-flops, D and SETN tied high} 40 -20 0 0 0.2 0.2 {}
C {sym/dffasrhqn.sym} 0 40 0 0 {name=Xup}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=ref}
C {lab_pin.sym} -80 40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=resetn}
C {lab_pin.sym} -80 80 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 80 40 0 0 {name=l7 lab=upb}
C {sym/dffasrhqn.sym} 0 280 0 0 {name=Xdn}
C {lab_pin.sym} -80 220 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -80 240 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -80 260 0 0 {name=l10 lab=div}
C {lab_pin.sym} -80 280 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -80 300 0 0 {name=l12 lab=resetn}
C {lab_pin.sym} -80 320 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 280 0 0 {name=l14 lab=dnb}
T {2 fins: drive the pump gates and delay lines} 40 500 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 560 0 0 {name=Npup model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 530 0 0 {name=l15 lab=up}
C {lab_pin.sym} -20 560 0 0 {name=l16 lab=upb}
C {lab_pin.sym} 20 590 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 560 0 0 {name=l18 lab=vdd}
C {sym/nfet.sym} 0 720 0 0 {name=Nnup model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 690 0 0 {name=l19 lab=up}
C {lab_pin.sym} -20 720 0 0 {name=l20 lab=upb}
C {lab_pin.sym} 20 750 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l22 lab=vss}
C {sym/pfet.sym} 0 880 0 0 {name=Npdn model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 850 0 0 {name=l23 lab=dn}
C {lab_pin.sym} -20 880 0 0 {name=l24 lab=dnb}
C {lab_pin.sym} 20 910 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l26 lab=vdd}
C {sym/nfet.sym} 0 1040 0 0 {name=Nndn model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 1010 0 0 {name=l27 lab=dn}
C {lab_pin.sym} -20 1040 0 0 {name=l28 lab=dnb}
C {lab_pin.sym} 20 1070 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l30 lab=vss}
T {both high: reset after three loaded stages} 40 1180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1240 0 0 {name=Npboth1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 1210 0 0 {name=l31 lab=both_b}
C {lab_pin.sym} -20 1240 0 0 {name=l32 lab=up}
C {lab_pin.sym} 20 1270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 1240 0 0 {name=l34 lab=vdd}
C {sym/pfet.sym} 0 1400 0 0 {name=Npboth2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 1370 0 0 {name=l35 lab=both_b}
C {lab_pin.sym} -20 1400 0 0 {name=l36 lab=dn}
C {lab_pin.sym} 20 1430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l38 lab=vdd}
C {sym/nfet.sym} 320 0 0 0 {name=Nnboth1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 -30 0 0 {name=l39 lab=both_b}
C {lab_pin.sym} 300 0 0 0 {name=l40 lab=up}
C {lab_pin.sym} 340 30 0 0 {name=l41 lab=both_n}
C {lab_pin.sym} 340 0 0 0 {name=l42 lab=vss}
C {sym/nfet.sym} 320 160 0 0 {name=Nnboth2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 130 0 0 {name=l43 lab=both_n}
C {lab_pin.sym} 300 160 0 0 {name=l44 lab=dn}
C {lab_pin.sym} 340 190 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 340 160 0 0 {name=l46 lab=vss}
T {1 fin into 0.5 fF per stage: at least 30 ps at ff} 360 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 360 0 0 {name=Npd1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 330 0 0 {name=l47 lab=delay1}
C {lab_pin.sym} 300 360 0 0 {name=l48 lab=both_b}
C {lab_pin.sym} 340 390 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 340 360 0 0 {name=l50 lab=vdd}
C {sym/nfet.sym} 320 520 0 0 {name=Nnd1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 490 0 0 {name=l51 lab=delay1}
C {lab_pin.sym} 300 520 0 0 {name=l52 lab=both_b}
C {lab_pin.sym} 340 550 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=vss}
C {capa.sym} 320 680 0 0 {name=Cd1 value=\{0.5f*cscale\} m=1}
C {lab_pin.sym} 320 650 0 0 {name=l55 lab=delay1}
C {lab_pin.sym} 320 710 0 0 {name=l56 lab=vss}
C {sym/pfet.sym} 320 840 0 0 {name=Npd2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 810 0 0 {name=l57 lab=delay2}
C {lab_pin.sym} 300 840 0 0 {name=l58 lab=delay1}
C {lab_pin.sym} 340 870 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 340 840 0 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 320 1000 0 0 {name=Nnd2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 970 0 0 {name=l61 lab=delay2}
C {lab_pin.sym} 300 1000 0 0 {name=l62 lab=delay1}
C {lab_pin.sym} 340 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 340 1000 0 0 {name=l64 lab=vss}
C {capa.sym} 320 1160 0 0 {name=Cd2 value=\{0.5f*cscale\} m=1}
C {lab_pin.sym} 320 1130 0 0 {name=l65 lab=delay2}
C {lab_pin.sym} 320 1190 0 0 {name=l66 lab=vss}
C {sym/pfet.sym} 320 1320 0 0 {name=Npd3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 1290 0 0 {name=l67 lab=both}
C {lab_pin.sym} 300 1320 0 0 {name=l68 lab=delay2}
C {lab_pin.sym} 340 1350 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 340 1320 0 0 {name=l70 lab=vdd}
C {sym/nfet.sym} 640 0 0 0 {name=Nnd3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 -30 0 0 {name=l71 lab=both}
C {lab_pin.sym} 620 0 0 0 {name=l72 lab=delay2}
C {lab_pin.sym} 660 30 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l74 lab=vss}
C {capa.sym} 640 160 0 0 {name=Cd3 value=\{0.5f*cscale\} m=1}
C {lab_pin.sym} 640 130 0 0 {name=l75 lab=both}
C {lab_pin.sym} 640 190 0 0 {name=l76 lab=vss}
T {rstb low holds both flip-flops in reset} 680 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 640 360 0 0 {name=Nphold model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 330 0 0 {name=l77 lab=hold}
C {lab_pin.sym} 620 360 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 660 390 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 660 360 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 640 520 0 0 {name=Nnhold model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 490 0 0 {name=l81 lab=hold}
C {lab_pin.sym} 620 520 0 0 {name=l82 lab=rstb}
C {lab_pin.sym} 660 550 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 640 680 0 0 {name=Npres1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 650 0 0 {name=l85 lab=res_a}
C {lab_pin.sym} 620 680 0 0 {name=l86 lab=both}
C {lab_pin.sym} 660 710 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 660 680 0 0 {name=l88 lab=vdd}
C {sym/pfet.sym} 640 840 0 0 {name=Npres2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 810 0 0 {name=l89 lab=resetn}
C {lab_pin.sym} 620 840 0 0 {name=l90 lab=hold}
C {lab_pin.sym} 660 870 0 0 {name=l91 lab=res_a}
C {lab_pin.sym} 660 840 0 0 {name=l92 lab=vdd}
C {sym/nfet.sym} 640 1000 0 0 {name=Nnres1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 970 0 0 {name=l93 lab=resetn}
C {lab_pin.sym} 620 1000 0 0 {name=l94 lab=both}
C {lab_pin.sym} 660 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 660 1000 0 0 {name=l96 lab=vss}
C {sym/nfet.sym} 640 1160 0 0 {name=Nnres2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 1130 0 0 {name=l97 lab=resetn}
C {lab_pin.sym} 620 1160 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 660 1190 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 660 1160 0 0 {name=l100 lab=vss}
T {wire load, every local net} 1000 -20 0 0 0.2 0.2 {}
C {capa.sym} 960 40 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 10 0 0 {name=l101 lab=resetn}
C {lab_pin.sym} 960 70 0 0 {name=l102 lab=vss}
C {capa.sym} 960 200 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 170 0 0 {name=l103 lab=upb}
C {lab_pin.sym} 960 230 0 0 {name=l104 lab=vss}
C {capa.sym} 960 360 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 330 0 0 {name=l105 lab=dnb}
C {lab_pin.sym} 960 390 0 0 {name=l106 lab=vss}
C {capa.sym} 960 520 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 490 0 0 {name=l107 lab=up}
C {lab_pin.sym} 960 550 0 0 {name=l108 lab=vss}
C {capa.sym} 960 680 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 650 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 960 710 0 0 {name=l110 lab=vss}
C {capa.sym} 960 840 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 810 0 0 {name=l111 lab=both_b}
C {lab_pin.sym} 960 870 0 0 {name=l112 lab=vss}
C {capa.sym} 960 1000 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 970 0 0 {name=l113 lab=both_n}
C {lab_pin.sym} 960 1030 0 0 {name=l114 lab=vss}
C {capa.sym} 960 1160 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 1130 0 0 {name=l115 lab=delay1}
C {lab_pin.sym} 960 1190 0 0 {name=l116 lab=vss}
C {capa.sym} 960 1320 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 960 1290 0 0 {name=l117 lab=delay2}
C {lab_pin.sym} 960 1350 0 0 {name=l118 lab=vss}
C {capa.sym} 1280 0 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l119 lab=both}
C {lab_pin.sym} 1280 30 0 0 {name=l120 lab=vss}
C {capa.sym} 1280 160 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1280 130 0 0 {name=l121 lab=hold}
C {lab_pin.sym} 1280 190 0 0 {name=l122 lab=vss}
C {capa.sym} 1280 320 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1280 290 0 0 {name=l123 lab=res_a}
C {lab_pin.sym} 1280 350 0 0 {name=l124 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=div}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=rstb}
C {opin.sym} -400 -100 0 0 {name=p6 lab=up}
C {opin.sym} -400 -80 0 0 {name=p7 lab=dn}

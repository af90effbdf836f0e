v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins, 2x length: 5 uA at about 0.3 V, mirrors match over the output range} 40 -20 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 40 0 0 {name=Nnbias model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=vss}
T {en low cuts the mirror gate and grounds it} 40 180 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 240 0 0 {name=Npen model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 210 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 240 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 240 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 0 400 0 0 {name=Nnen model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=enb}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 0 560 0 0 {name=Nnpass model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 530 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 590 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 20 560 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 0 720 0 0 {name=Nnoff model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 690 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} -20 720 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 20 750 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l20 lab=vss}
T {PMOS mirror for the up current, parked at vdd when off} 40 860 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 920 0 0 {name=Nnmir model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 20 890 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} -20 920 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 20 950 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 920 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 0 1080 0 0 {name=Nppdio model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 20 1050 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} -20 1080 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 1110 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1080 0 0 {name=l28 lab=vdd}
C {sym/pfet.sym} 0 1240 0 0 {name=Nppoff model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 1210 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} -20 1240 0 0 {name=l30 lab=en}
C {lab_pin.sym} 20 1270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 1240 0 0 {name=l32 lab=vdd}
T {2 fins 2x length: headroom at both ends of the output range} 40 1380 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1440 0 0 {name=Nppsrc model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 20 1410 0 0 {name=l33 lab=up_m}
C {lab_pin.sym} -20 1440 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 20 1470 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l36 lab=vdd}
C {sym/pfet.sym} 320 0 0 0 {name=Nppsw model=pmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 340 -30 0 0 {name=l37 lab=out}
C {lab_pin.sym} 300 0 0 0 {name=l38 lab=up_gb}
C {lab_pin.sym} 340 30 0 0 {name=l39 lab=up_m}
C {lab_pin.sym} 340 0 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 320 160 0 0 {name=Nnsw model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 340 130 0 0 {name=l41 lab=out}
C {lab_pin.sym} 300 160 0 0 {name=l42 lab=dn_g}
C {lab_pin.sym} 340 190 0 0 {name=l43 lab=dn_m}
C {lab_pin.sym} 340 160 0 0 {name=l44 lab=vss}
C {sym/nfet.sym} 320 320 0 0 {name=Nnsrc model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 340 290 0 0 {name=l45 lab=dn_m}
C {lab_pin.sym} 300 320 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 340 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 340 320 0 0 {name=l48 lab=vss}
T {starved inverter: 5 uA into about 4 fF makes the dead zone} 360 460 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 520 0 0 {name=Npdlu model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 490 0 0 {name=l49 lab=up_s}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=up}
C {lab_pin.sym} 340 550 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 320 680 0 0 {name=Nndlu model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 650 0 0 {name=l53 lab=up_s}
C {lab_pin.sym} 300 680 0 0 {name=l54 lab=up}
C {lab_pin.sym} 340 710 0 0 {name=l55 lab=up_t}
C {lab_pin.sym} 340 680 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 320 840 0 0 {name=Nnslu model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 340 810 0 0 {name=l57 lab=up_t}
C {lab_pin.sym} 300 840 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 340 870 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 340 840 0 0 {name=l60 lab=vss}
C {capa.sym} 320 1000 0 0 {name=Cdlu value=\{3.5f*cscale\} m=1}
C {lab_pin.sym} 320 970 0 0 {name=l61 lab=up_s}
C {lab_pin.sym} 320 1030 0 0 {name=l62 lab=vss}
C {sym/pfet.sym} 320 1160 0 0 {name=Npthu model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 1130 0 0 {name=l63 lab=up_d}
C {lab_pin.sym} 300 1160 0 0 {name=l64 lab=up_s}
C {lab_pin.sym} 340 1190 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 340 1160 0 0 {name=l66 lab=vdd}
C {sym/nfet.sym} 320 1320 0 0 {name=Nnthu model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 1290 0 0 {name=l67 lab=up_d}
C {lab_pin.sym} 300 1320 0 0 {name=l68 lab=up_s}
C {lab_pin.sym} 340 1350 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 340 1320 0 0 {name=l70 lab=vss}
C {sym/pfet.sym} 640 0 0 0 {name=Npgu1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 -30 0 0 {name=l71 lab=up_gb}
C {lab_pin.sym} 620 0 0 0 {name=l72 lab=up}
C {lab_pin.sym} 660 30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l74 lab=vdd}
C {sym/pfet.sym} 640 160 0 0 {name=Npgu2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 130 0 0 {name=l75 lab=up_gb}
C {lab_pin.sym} 620 160 0 0 {name=l76 lab=up_d}
C {lab_pin.sym} 660 190 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l78 lab=vdd}
C {sym/pfet.sym} 640 320 0 0 {name=Npgu3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 290 0 0 {name=l79 lab=up_gb}
C {lab_pin.sym} 620 320 0 0 {name=l80 lab=en}
C {lab_pin.sym} 660 350 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 660 320 0 0 {name=l82 lab=vdd}
C {sym/nfet.sym} 640 480 0 0 {name=Nngu1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 450 0 0 {name=l83 lab=up_gb}
C {lab_pin.sym} 620 480 0 0 {name=l84 lab=up}
C {lab_pin.sym} 660 510 0 0 {name=l85 lab=gu_1}
C {lab_pin.sym} 660 480 0 0 {name=l86 lab=vss}
C {sym/nfet.sym} 640 640 0 0 {name=Nngu2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 610 0 0 {name=l87 lab=gu_1}
C {lab_pin.sym} 620 640 0 0 {name=l88 lab=up_d}
C {lab_pin.sym} 660 670 0 0 {name=l89 lab=gu_2}
C {lab_pin.sym} 660 640 0 0 {name=l90 lab=vss}
C {sym/nfet.sym} 640 800 0 0 {name=Nngu3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 770 0 0 {name=l91 lab=gu_2}
C {lab_pin.sym} 620 800 0 0 {name=l92 lab=en}
C {lab_pin.sym} 660 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l94 lab=vss}
C {sym/pfet.sym} 640 960 0 0 {name=Npdld model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 930 0 0 {name=l95 lab=dn_s}
C {lab_pin.sym} 620 960 0 0 {name=l96 lab=dn}
C {lab_pin.sym} 660 990 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 660 960 0 0 {name=l98 lab=vdd}
C {sym/nfet.sym} 640 1120 0 0 {name=Nndld model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 1090 0 0 {name=l99 lab=dn_s}
C {lab_pin.sym} 620 1120 0 0 {name=l100 lab=dn}
C {lab_pin.sym} 660 1150 0 0 {name=l101 lab=dn_t}
C {lab_pin.sym} 660 1120 0 0 {name=l102 lab=vss}
C {sym/nfet.sym} 640 1280 0 0 {name=Nnsld model=nmos_lvt nfin=2 l=42n}
C {lab_pin.sym} 660 1250 0 0 {name=l103 lab=dn_t}
C {lab_pin.sym} 620 1280 0 0 {name=l104 lab=nbias}
C {lab_pin.sym} 660 1310 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 660 1280 0 0 {name=l106 lab=vss}
C {capa.sym} 960 0 0 0 {name=Cdld value=\{3.5f*cscale\} m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l107 lab=dn_s}
C {lab_pin.sym} 960 30 0 0 {name=l108 lab=vss}
C {sym/pfet.sym} 960 160 0 0 {name=Npthd model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 130 0 0 {name=l109 lab=dn_d}
C {lab_pin.sym} 940 160 0 0 {name=l110 lab=dn_s}
C {lab_pin.sym} 980 190 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l112 lab=vdd}
C {sym/nfet.sym} 960 320 0 0 {name=Nnthd model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 290 0 0 {name=l113 lab=dn_d}
C {lab_pin.sym} 940 320 0 0 {name=l114 lab=dn_s}
C {lab_pin.sym} 980 350 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 980 320 0 0 {name=l116 lab=vss}
C {sym/pfet.sym} 960 480 0 0 {name=Npgd1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 450 0 0 {name=l117 lab=dn_gb}
C {lab_pin.sym} 940 480 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 980 510 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l120 lab=vdd}
C {sym/pfet.sym} 960 640 0 0 {name=Npgd2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 610 0 0 {name=l121 lab=dn_gb}
C {lab_pin.sym} 940 640 0 0 {name=l122 lab=dn_d}
C {lab_pin.sym} 980 670 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 980 640 0 0 {name=l124 lab=vdd}
C {sym/pfet.sym} 960 800 0 0 {name=Npgd3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 770 0 0 {name=l125 lab=dn_gb}
C {lab_pin.sym} 940 800 0 0 {name=l126 lab=en}
C {lab_pin.sym} 980 830 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l128 lab=vdd}
C {sym/nfet.sym} 960 960 0 0 {name=Nngd1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 930 0 0 {name=l129 lab=dn_gb}
C {lab_pin.sym} 940 960 0 0 {name=l130 lab=dn}
C {lab_pin.sym} 980 990 0 0 {name=l131 lab=gd_1}
C {lab_pin.sym} 980 960 0 0 {name=l132 lab=vss}
C {sym/nfet.sym} 960 1120 0 0 {name=Nngd2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 1090 0 0 {name=l133 lab=gd_1}
C {lab_pin.sym} 940 1120 0 0 {name=l134 lab=dn_d}
C {lab_pin.sym} 980 1150 0 0 {name=l135 lab=gd_2}
C {lab_pin.sym} 980 1120 0 0 {name=l136 lab=vss}
C {sym/nfet.sym} 960 1280 0 0 {name=Nngd3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 1250 0 0 {name=l137 lab=gd_2}
C {lab_pin.sym} 940 1280 0 0 {name=l138 lab=en}
C {lab_pin.sym} 980 1310 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 980 1280 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 1280 0 0 0 {name=Npdg model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 -30 0 0 {name=l141 lab=dn_g}
C {lab_pin.sym} 1260 0 0 0 {name=l142 lab=dn_gb}
C {lab_pin.sym} 1300 30 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l144 lab=vdd}
C {sym/nfet.sym} 1280 160 0 0 {name=Nndg model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 130 0 0 {name=l145 lab=dn_g}
C {lab_pin.sym} 1260 160 0 0 {name=l146 lab=dn_gb}
C {lab_pin.sym} 1300 190 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1300 160 0 0 {name=l148 lab=vss}
T {wire load, every local net} 1640 -20 0 0 0.2 0.2 {}
C {capa.sym} 1600 40 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 10 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 1600 70 0 0 {name=l150 lab=vss}
C {capa.sym} 1600 200 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l151 lab=nbias}
C {lab_pin.sym} 1600 230 0 0 {name=l152 lab=vss}
C {capa.sym} 1600 360 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 330 0 0 {name=l153 lab=pbias}
C {lab_pin.sym} 1600 390 0 0 {name=l154 lab=vss}
C {capa.sym} 1600 520 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l155 lab=up_m}
C {lab_pin.sym} 1600 550 0 0 {name=l156 lab=vss}
C {capa.sym} 1600 680 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 650 0 0 {name=l157 lab=out}
C {lab_pin.sym} 1600 710 0 0 {name=l158 lab=vss}
C {capa.sym} 1600 840 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 810 0 0 {name=l159 lab=up_gb}
C {lab_pin.sym} 1600 870 0 0 {name=l160 lab=vss}
C {capa.sym} 1600 1000 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l161 lab=dn_g}
C {lab_pin.sym} 1600 1030 0 0 {name=l162 lab=vss}
C {capa.sym} 1600 1160 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 1130 0 0 {name=l163 lab=dn_m}
C {lab_pin.sym} 1600 1190 0 0 {name=l164 lab=vss}
C {capa.sym} 1600 1320 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1600 1290 0 0 {name=l165 lab=up_s}
C {lab_pin.sym} 1600 1350 0 0 {name=l166 lab=vss}
C {capa.sym} 1920 0 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l167 lab=up_t}
C {lab_pin.sym} 1920 30 0 0 {name=l168 lab=vss}
C {capa.sym} 1920 160 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 130 0 0 {name=l169 lab=up_d}
C {lab_pin.sym} 1920 190 0 0 {name=l170 lab=vss}
C {capa.sym} 1920 320 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 290 0 0 {name=l171 lab=gu_1}
C {lab_pin.sym} 1920 350 0 0 {name=l172 lab=vss}
C {capa.sym} 1920 480 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 450 0 0 {name=l173 lab=gu_2}
C {lab_pin.sym} 1920 510 0 0 {name=l174 lab=vss}
C {capa.sym} 1920 640 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 610 0 0 {name=l175 lab=dn_s}
C {lab_pin.sym} 1920 670 0 0 {name=l176 lab=vss}
C {capa.sym} 1920 800 0 0 {name=Cw15 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 770 0 0 {name=l177 lab=dn_t}
C {lab_pin.sym} 1920 830 0 0 {name=l178 lab=vss}
C {capa.sym} 1920 960 0 0 {name=Cw16 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 930 0 0 {name=l179 lab=dn_d}
C {lab_pin.sym} 1920 990 0 0 {name=l180 lab=vss}
C {capa.sym} 1920 1120 0 0 {name=Cw17 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 1090 0 0 {name=l181 lab=dn_gb}
C {lab_pin.sym} 1920 1150 0 0 {name=l182 lab=vss}
C {capa.sym} 1920 1280 0 0 {name=Cw18 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1920 1250 0 0 {name=l183 lab=gd_1}
C {lab_pin.sym} 1920 1310 0 0 {name=l184 lab=vss}
C {capa.sym} 2240 0 0 0 {name=Cw19 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l185 lab=gd_2}
C {lab_pin.sym} 2240 30 0 0 {name=l186 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=en}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=out}

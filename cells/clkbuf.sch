v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=ph1}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=ph5}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=ph3}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=ph7}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=en}
C {opin.sym} -400 -440 0 0 {name=p8 lab=ck_i}
C {opin.sym} -400 -420 0 0 {name=p9 lab=ck_ib}
C {opin.sym} -400 -400 0 0 {name=p10 lab=ck_q}
C {opin.sym} -400 -380 0 0 {name=p11 lab=ck_qb}
T {shared footer, en low stops every first stage and its offset moves all four rising outputs alike} 0 -300 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 -200 0 0 {name=Nfoot model=nmos_lvt nfin=48 l=21n}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=foot}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {capa.sym} 100 -200 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l5 lab=foot}
C {lab_pin.sym} 100 -170 0 0 {name=l6 lab=vss}
T {8 instances per first stage. 15 mV per device is 10.6 mV of trip offset per instance, or 0.62 ps on the 17 mV/ps} 0 -120 0 0 0.2 0.2 {}
T {ring edge at 4.5 GHz, which is 1.4 degrees per I-to-Q spacing. Averaging 8 brings it to 0.5 degrees.} 0 -100 0 0 0.2 0.2 {}
T {6 instances of 10 P and 8 N fins drive the 60 fF clock-tree load, split so that their drive offsets average too} 0 -80 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=Nin_i_p0 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=mi}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=ph1}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vdd}
C {sym/nfet.sym} 120 0 0 0 {name=Nin_i_n0 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 -30 0 0 {name=l11 lab=mi}
C {lab_pin.sym} 100 0 0 0 {name=l12 lab=ph1}
C {lab_pin.sym} 140 30 0 0 {name=l13 lab=foot}
C {lab_pin.sym} 140 0 0 0 {name=l14 lab=vss}
C {sym/pfet.sym} 0 160 0 0 {name=Nin_i_p1 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=mi}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=ph1}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l18 lab=vdd}
C {sym/nfet.sym} 120 160 0 0 {name=Nin_i_n1 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 130 0 0 {name=l19 lab=mi}
C {lab_pin.sym} 100 160 0 0 {name=l20 lab=ph1}
C {lab_pin.sym} 140 190 0 0 {name=l21 lab=foot}
C {lab_pin.sym} 140 160 0 0 {name=l22 lab=vss}
C {sym/pfet.sym} 0 320 0 0 {name=Nin_i_p2 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=mi}
C {lab_pin.sym} -20 320 0 0 {name=l24 lab=ph1}
C {lab_pin.sym} 20 350 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l26 lab=vdd}
C {sym/nfet.sym} 120 320 0 0 {name=Nin_i_n2 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 290 0 0 {name=l27 lab=mi}
C {lab_pin.sym} 100 320 0 0 {name=l28 lab=ph1}
C {lab_pin.sym} 140 350 0 0 {name=l29 lab=foot}
C {lab_pin.sym} 140 320 0 0 {name=l30 lab=vss}
C {sym/pfet.sym} 0 480 0 0 {name=Nin_i_p3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 450 0 0 {name=l31 lab=mi}
C {lab_pin.sym} -20 480 0 0 {name=l32 lab=ph1}
C {lab_pin.sym} 20 510 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l34 lab=vdd}
C {sym/nfet.sym} 120 480 0 0 {name=Nin_i_n3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 450 0 0 {name=l35 lab=mi}
C {lab_pin.sym} 100 480 0 0 {name=l36 lab=ph1}
C {lab_pin.sym} 140 510 0 0 {name=l37 lab=foot}
C {lab_pin.sym} 140 480 0 0 {name=l38 lab=vss}
C {sym/pfet.sym} 0 640 0 0 {name=Nin_i_p4 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 610 0 0 {name=l39 lab=mi}
C {lab_pin.sym} -20 640 0 0 {name=l40 lab=ph1}
C {lab_pin.sym} 20 670 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l42 lab=vdd}
C {sym/nfet.sym} 120 640 0 0 {name=Nin_i_n4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 610 0 0 {name=l43 lab=mi}
C {lab_pin.sym} 100 640 0 0 {name=l44 lab=ph1}
C {lab_pin.sym} 140 670 0 0 {name=l45 lab=foot}
C {lab_pin.sym} 140 640 0 0 {name=l46 lab=vss}
C {sym/pfet.sym} 0 800 0 0 {name=Nin_i_p5 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 770 0 0 {name=l47 lab=mi}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=ph1}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l50 lab=vdd}
C {sym/nfet.sym} 120 800 0 0 {name=Nin_i_n5 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 770 0 0 {name=l51 lab=mi}
C {lab_pin.sym} 100 800 0 0 {name=l52 lab=ph1}
C {lab_pin.sym} 140 830 0 0 {name=l53 lab=foot}
C {lab_pin.sym} 140 800 0 0 {name=l54 lab=vss}
C {sym/pfet.sym} 0 960 0 0 {name=Nin_i_p6 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 930 0 0 {name=l55 lab=mi}
C {lab_pin.sym} -20 960 0 0 {name=l56 lab=ph1}
C {lab_pin.sym} 20 990 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l58 lab=vdd}
C {sym/nfet.sym} 120 960 0 0 {name=Nin_i_n6 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 930 0 0 {name=l59 lab=mi}
C {lab_pin.sym} 100 960 0 0 {name=l60 lab=ph1}
C {lab_pin.sym} 140 990 0 0 {name=l61 lab=foot}
C {lab_pin.sym} 140 960 0 0 {name=l62 lab=vss}
C {sym/pfet.sym} 0 1120 0 0 {name=Nin_i_p7 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 1090 0 0 {name=l63 lab=mi}
C {lab_pin.sym} -20 1120 0 0 {name=l64 lab=ph1}
C {lab_pin.sym} 20 1150 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l66 lab=vdd}
C {sym/nfet.sym} 120 1120 0 0 {name=Nin_i_n7 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 140 1090 0 0 {name=l67 lab=mi}
C {lab_pin.sym} 100 1120 0 0 {name=l68 lab=ph1}
C {lab_pin.sym} 140 1150 0 0 {name=l69 lab=foot}
C {lab_pin.sym} 140 1120 0 0 {name=l70 lab=vss}
T {holds mi high in standby} 240 -40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 240 40 0 0 {name=Nhold_i model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 260 10 0 0 {name=l71 lab=mi}
C {lab_pin.sym} 220 40 0 0 {name=l72 lab=en}
C {lab_pin.sym} 260 70 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 260 40 0 0 {name=l74 lab=vdd}
C {capa.sym} 340 40 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 340 10 0 0 {name=l75 lab=mi}
C {lab_pin.sym} 340 70 0 0 {name=l76 lab=vss}
C {sym/pfet.sym} 440 0 0 0 {name=Ndrv_i_p0 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 460 -30 0 0 {name=l77 lab=ck_i}
C {lab_pin.sym} 420 0 0 0 {name=l78 lab=mi}
C {lab_pin.sym} 460 30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 560 0 0 0 {name=Ndrv_i_n0 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 580 -30 0 0 {name=l81 lab=ck_i}
C {lab_pin.sym} 540 0 0 0 {name=l82 lab=mi}
C {lab_pin.sym} 580 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 440 160 0 0 {name=Ndrv_i_p1 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 460 130 0 0 {name=l85 lab=ck_i}
C {lab_pin.sym} 420 160 0 0 {name=l86 lab=mi}
C {lab_pin.sym} 460 190 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 460 160 0 0 {name=l88 lab=vdd}
C {sym/nfet.sym} 560 160 0 0 {name=Ndrv_i_n1 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 580 130 0 0 {name=l89 lab=ck_i}
C {lab_pin.sym} 540 160 0 0 {name=l90 lab=mi}
C {lab_pin.sym} 580 190 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 580 160 0 0 {name=l92 lab=vss}
C {sym/pfet.sym} 440 320 0 0 {name=Ndrv_i_p2 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 460 290 0 0 {name=l93 lab=ck_i}
C {lab_pin.sym} 420 320 0 0 {name=l94 lab=mi}
C {lab_pin.sym} 460 350 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 460 320 0 0 {name=l96 lab=vdd}
C {sym/nfet.sym} 560 320 0 0 {name=Ndrv_i_n2 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 580 290 0 0 {name=l97 lab=ck_i}
C {lab_pin.sym} 540 320 0 0 {name=l98 lab=mi}
C {lab_pin.sym} 580 350 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l100 lab=vss}
C {sym/pfet.sym} 440 480 0 0 {name=Ndrv_i_p3 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 460 450 0 0 {name=l101 lab=ck_i}
C {lab_pin.sym} 420 480 0 0 {name=l102 lab=mi}
C {lab_pin.sym} 460 510 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 460 480 0 0 {name=l104 lab=vdd}
C {sym/nfet.sym} 560 480 0 0 {name=Ndrv_i_n3 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 580 450 0 0 {name=l105 lab=ck_i}
C {lab_pin.sym} 540 480 0 0 {name=l106 lab=mi}
C {lab_pin.sym} 580 510 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 580 480 0 0 {name=l108 lab=vss}
C {sym/pfet.sym} 440 640 0 0 {name=Ndrv_i_p4 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 460 610 0 0 {name=l109 lab=ck_i}
C {lab_pin.sym} 420 640 0 0 {name=l110 lab=mi}
C {lab_pin.sym} 460 670 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 460 640 0 0 {name=l112 lab=vdd}
C {sym/nfet.sym} 560 640 0 0 {name=Ndrv_i_n4 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 580 610 0 0 {name=l113 lab=ck_i}
C {lab_pin.sym} 540 640 0 0 {name=l114 lab=mi}
C {lab_pin.sym} 580 670 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 580 640 0 0 {name=l116 lab=vss}
C {sym/pfet.sym} 440 800 0 0 {name=Ndrv_i_p5 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 460 770 0 0 {name=l117 lab=ck_i}
C {lab_pin.sym} 420 800 0 0 {name=l118 lab=mi}
C {lab_pin.sym} 460 830 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 460 800 0 0 {name=l120 lab=vdd}
C {sym/nfet.sym} 560 800 0 0 {name=Ndrv_i_n5 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 580 770 0 0 {name=l121 lab=ck_i}
C {lab_pin.sym} 540 800 0 0 {name=l122 lab=mi}
C {lab_pin.sym} 580 830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l124 lab=vss}
C {capa.sym} 660 40 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 660 10 0 0 {name=l125 lab=ck_i}
C {lab_pin.sym} 660 70 0 0 {name=l126 lab=vss}
C {sym/pfet.sym} 700 0 0 0 {name=Nin_ib_p0 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 -30 0 0 {name=l127 lab=mib}
C {lab_pin.sym} 680 0 0 0 {name=l128 lab=ph5}
C {lab_pin.sym} 720 30 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l130 lab=vdd}
C {sym/nfet.sym} 820 0 0 0 {name=Nin_ib_n0 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 -30 0 0 {name=l131 lab=mib}
C {lab_pin.sym} 800 0 0 0 {name=l132 lab=ph5}
C {lab_pin.sym} 840 30 0 0 {name=l133 lab=foot}
C {lab_pin.sym} 840 0 0 0 {name=l134 lab=vss}
C {sym/pfet.sym} 700 160 0 0 {name=Nin_ib_p1 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 130 0 0 {name=l135 lab=mib}
C {lab_pin.sym} 680 160 0 0 {name=l136 lab=ph5}
C {lab_pin.sym} 720 190 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 720 160 0 0 {name=l138 lab=vdd}
C {sym/nfet.sym} 820 160 0 0 {name=Nin_ib_n1 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 130 0 0 {name=l139 lab=mib}
C {lab_pin.sym} 800 160 0 0 {name=l140 lab=ph5}
C {lab_pin.sym} 840 190 0 0 {name=l141 lab=foot}
C {lab_pin.sym} 840 160 0 0 {name=l142 lab=vss}
C {sym/pfet.sym} 700 320 0 0 {name=Nin_ib_p2 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 290 0 0 {name=l143 lab=mib}
C {lab_pin.sym} 680 320 0 0 {name=l144 lab=ph5}
C {lab_pin.sym} 720 350 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 720 320 0 0 {name=l146 lab=vdd}
C {sym/nfet.sym} 820 320 0 0 {name=Nin_ib_n2 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 290 0 0 {name=l147 lab=mib}
C {lab_pin.sym} 800 320 0 0 {name=l148 lab=ph5}
C {lab_pin.sym} 840 350 0 0 {name=l149 lab=foot}
C {lab_pin.sym} 840 320 0 0 {name=l150 lab=vss}
C {sym/pfet.sym} 700 480 0 0 {name=Nin_ib_p3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 450 0 0 {name=l151 lab=mib}
C {lab_pin.sym} 680 480 0 0 {name=l152 lab=ph5}
C {lab_pin.sym} 720 510 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 720 480 0 0 {name=l154 lab=vdd}
C {sym/nfet.sym} 820 480 0 0 {name=Nin_ib_n3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 450 0 0 {name=l155 lab=mib}
C {lab_pin.sym} 800 480 0 0 {name=l156 lab=ph5}
C {lab_pin.sym} 840 510 0 0 {name=l157 lab=foot}
C {lab_pin.sym} 840 480 0 0 {name=l158 lab=vss}
C {sym/pfet.sym} 700 640 0 0 {name=Nin_ib_p4 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 610 0 0 {name=l159 lab=mib}
C {lab_pin.sym} 680 640 0 0 {name=l160 lab=ph5}
C {lab_pin.sym} 720 670 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 720 640 0 0 {name=l162 lab=vdd}
C {sym/nfet.sym} 820 640 0 0 {name=Nin_ib_n4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 610 0 0 {name=l163 lab=mib}
C {lab_pin.sym} 800 640 0 0 {name=l164 lab=ph5}
C {lab_pin.sym} 840 670 0 0 {name=l165 lab=foot}
C {lab_pin.sym} 840 640 0 0 {name=l166 lab=vss}
C {sym/pfet.sym} 700 800 0 0 {name=Nin_ib_p5 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 770 0 0 {name=l167 lab=mib}
C {lab_pin.sym} 680 800 0 0 {name=l168 lab=ph5}
C {lab_pin.sym} 720 830 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 720 800 0 0 {name=l170 lab=vdd}
C {sym/nfet.sym} 820 800 0 0 {name=Nin_ib_n5 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 770 0 0 {name=l171 lab=mib}
C {lab_pin.sym} 800 800 0 0 {name=l172 lab=ph5}
C {lab_pin.sym} 840 830 0 0 {name=l173 lab=foot}
C {lab_pin.sym} 840 800 0 0 {name=l174 lab=vss}
C {sym/pfet.sym} 700 960 0 0 {name=Nin_ib_p6 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 930 0 0 {name=l175 lab=mib}
C {lab_pin.sym} 680 960 0 0 {name=l176 lab=ph5}
C {lab_pin.sym} 720 990 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 720 960 0 0 {name=l178 lab=vdd}
C {sym/nfet.sym} 820 960 0 0 {name=Nin_ib_n6 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 930 0 0 {name=l179 lab=mib}
C {lab_pin.sym} 800 960 0 0 {name=l180 lab=ph5}
C {lab_pin.sym} 840 990 0 0 {name=l181 lab=foot}
C {lab_pin.sym} 840 960 0 0 {name=l182 lab=vss}
C {sym/pfet.sym} 700 1120 0 0 {name=Nin_ib_p7 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 720 1090 0 0 {name=l183 lab=mib}
C {lab_pin.sym} 680 1120 0 0 {name=l184 lab=ph5}
C {lab_pin.sym} 720 1150 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 720 1120 0 0 {name=l186 lab=vdd}
C {sym/nfet.sym} 820 1120 0 0 {name=Nin_ib_n7 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 840 1090 0 0 {name=l187 lab=mib}
C {lab_pin.sym} 800 1120 0 0 {name=l188 lab=ph5}
C {lab_pin.sym} 840 1150 0 0 {name=l189 lab=foot}
C {lab_pin.sym} 840 1120 0 0 {name=l190 lab=vss}
T {holds mib high in standby} 940 -40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 940 40 0 0 {name=Nhold_ib model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 960 10 0 0 {name=l191 lab=mib}
C {lab_pin.sym} 920 40 0 0 {name=l192 lab=en}
C {lab_pin.sym} 960 70 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 960 40 0 0 {name=l194 lab=vdd}
C {capa.sym} 1040 40 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 10 0 0 {name=l195 lab=mib}
C {lab_pin.sym} 1040 70 0 0 {name=l196 lab=vss}
C {sym/pfet.sym} 1140 0 0 0 {name=Ndrv_ib_p0 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1160 -30 0 0 {name=l197 lab=ck_ib}
C {lab_pin.sym} 1120 0 0 0 {name=l198 lab=mib}
C {lab_pin.sym} 1160 30 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1160 0 0 0 {name=l200 lab=vdd}
C {sym/nfet.sym} 1260 0 0 0 {name=Ndrv_ib_n0 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1280 -30 0 0 {name=l201 lab=ck_ib}
C {lab_pin.sym} 1240 0 0 0 {name=l202 lab=mib}
C {lab_pin.sym} 1280 30 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l204 lab=vss}
C {sym/pfet.sym} 1140 160 0 0 {name=Ndrv_ib_p1 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1160 130 0 0 {name=l205 lab=ck_ib}
C {lab_pin.sym} 1120 160 0 0 {name=l206 lab=mib}
C {lab_pin.sym} 1160 190 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1160 160 0 0 {name=l208 lab=vdd}
C {sym/nfet.sym} 1260 160 0 0 {name=Ndrv_ib_n1 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1280 130 0 0 {name=l209 lab=ck_ib}
C {lab_pin.sym} 1240 160 0 0 {name=l210 lab=mib}
C {lab_pin.sym} 1280 190 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1280 160 0 0 {name=l212 lab=vss}
C {sym/pfet.sym} 1140 320 0 0 {name=Ndrv_ib_p2 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1160 290 0 0 {name=l213 lab=ck_ib}
C {lab_pin.sym} 1120 320 0 0 {name=l214 lab=mib}
C {lab_pin.sym} 1160 350 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1160 320 0 0 {name=l216 lab=vdd}
C {sym/nfet.sym} 1260 320 0 0 {name=Ndrv_ib_n2 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1280 290 0 0 {name=l217 lab=ck_ib}
C {lab_pin.sym} 1240 320 0 0 {name=l218 lab=mib}
C {lab_pin.sym} 1280 350 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l220 lab=vss}
C {sym/pfet.sym} 1140 480 0 0 {name=Ndrv_ib_p3 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1160 450 0 0 {name=l221 lab=ck_ib}
C {lab_pin.sym} 1120 480 0 0 {name=l222 lab=mib}
C {lab_pin.sym} 1160 510 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1160 480 0 0 {name=l224 lab=vdd}
C {sym/nfet.sym} 1260 480 0 0 {name=Ndrv_ib_n3 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1280 450 0 0 {name=l225 lab=ck_ib}
C {lab_pin.sym} 1240 480 0 0 {name=l226 lab=mib}
C {lab_pin.sym} 1280 510 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1280 480 0 0 {name=l228 lab=vss}
C {sym/pfet.sym} 1140 640 0 0 {name=Ndrv_ib_p4 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1160 610 0 0 {name=l229 lab=ck_ib}
C {lab_pin.sym} 1120 640 0 0 {name=l230 lab=mib}
C {lab_pin.sym} 1160 670 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1160 640 0 0 {name=l232 lab=vdd}
C {sym/nfet.sym} 1260 640 0 0 {name=Ndrv_ib_n4 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1280 610 0 0 {name=l233 lab=ck_ib}
C {lab_pin.sym} 1240 640 0 0 {name=l234 lab=mib}
C {lab_pin.sym} 1280 670 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1280 640 0 0 {name=l236 lab=vss}
C {sym/pfet.sym} 1140 800 0 0 {name=Ndrv_ib_p5 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1160 770 0 0 {name=l237 lab=ck_ib}
C {lab_pin.sym} 1120 800 0 0 {name=l238 lab=mib}
C {lab_pin.sym} 1160 830 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1160 800 0 0 {name=l240 lab=vdd}
C {sym/nfet.sym} 1260 800 0 0 {name=Ndrv_ib_n5 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1280 770 0 0 {name=l241 lab=ck_ib}
C {lab_pin.sym} 1240 800 0 0 {name=l242 lab=mib}
C {lab_pin.sym} 1280 830 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l244 lab=vss}
C {capa.sym} 1360 40 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1360 10 0 0 {name=l245 lab=ck_ib}
C {lab_pin.sym} 1360 70 0 0 {name=l246 lab=vss}
C {sym/pfet.sym} 1400 0 0 0 {name=Nin_q_p0 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 -30 0 0 {name=l247 lab=mq}
C {lab_pin.sym} 1380 0 0 0 {name=l248 lab=ph3}
C {lab_pin.sym} 1420 30 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l250 lab=vdd}
C {sym/nfet.sym} 1520 0 0 0 {name=Nin_q_n0 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 -30 0 0 {name=l251 lab=mq}
C {lab_pin.sym} 1500 0 0 0 {name=l252 lab=ph3}
C {lab_pin.sym} 1540 30 0 0 {name=l253 lab=foot}
C {lab_pin.sym} 1540 0 0 0 {name=l254 lab=vss}
C {sym/pfet.sym} 1400 160 0 0 {name=Nin_q_p1 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 130 0 0 {name=l255 lab=mq}
C {lab_pin.sym} 1380 160 0 0 {name=l256 lab=ph3}
C {lab_pin.sym} 1420 190 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l258 lab=vdd}
C {sym/nfet.sym} 1520 160 0 0 {name=Nin_q_n1 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 130 0 0 {name=l259 lab=mq}
C {lab_pin.sym} 1500 160 0 0 {name=l260 lab=ph3}
C {lab_pin.sym} 1540 190 0 0 {name=l261 lab=foot}
C {lab_pin.sym} 1540 160 0 0 {name=l262 lab=vss}
C {sym/pfet.sym} 1400 320 0 0 {name=Nin_q_p2 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 290 0 0 {name=l263 lab=mq}
C {lab_pin.sym} 1380 320 0 0 {name=l264 lab=ph3}
C {lab_pin.sym} 1420 350 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 1420 320 0 0 {name=l266 lab=vdd}
C {sym/nfet.sym} 1520 320 0 0 {name=Nin_q_n2 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 290 0 0 {name=l267 lab=mq}
C {lab_pin.sym} 1500 320 0 0 {name=l268 lab=ph3}
C {lab_pin.sym} 1540 350 0 0 {name=l269 lab=foot}
C {lab_pin.sym} 1540 320 0 0 {name=l270 lab=vss}
C {sym/pfet.sym} 1400 480 0 0 {name=Nin_q_p3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 450 0 0 {name=l271 lab=mq}
C {lab_pin.sym} 1380 480 0 0 {name=l272 lab=ph3}
C {lab_pin.sym} 1420 510 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l274 lab=vdd}
C {sym/nfet.sym} 1520 480 0 0 {name=Nin_q_n3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 450 0 0 {name=l275 lab=mq}
C {lab_pin.sym} 1500 480 0 0 {name=l276 lab=ph3}
C {lab_pin.sym} 1540 510 0 0 {name=l277 lab=foot}
C {lab_pin.sym} 1540 480 0 0 {name=l278 lab=vss}
C {sym/pfet.sym} 1400 640 0 0 {name=Nin_q_p4 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 610 0 0 {name=l279 lab=mq}
C {lab_pin.sym} 1380 640 0 0 {name=l280 lab=ph3}
C {lab_pin.sym} 1420 670 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1420 640 0 0 {name=l282 lab=vdd}
C {sym/nfet.sym} 1520 640 0 0 {name=Nin_q_n4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 610 0 0 {name=l283 lab=mq}
C {lab_pin.sym} 1500 640 0 0 {name=l284 lab=ph3}
C {lab_pin.sym} 1540 670 0 0 {name=l285 lab=foot}
C {lab_pin.sym} 1540 640 0 0 {name=l286 lab=vss}
C {sym/pfet.sym} 1400 800 0 0 {name=Nin_q_p5 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 770 0 0 {name=l287 lab=mq}
C {lab_pin.sym} 1380 800 0 0 {name=l288 lab=ph3}
C {lab_pin.sym} 1420 830 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l290 lab=vdd}
C {sym/nfet.sym} 1520 800 0 0 {name=Nin_q_n5 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 770 0 0 {name=l291 lab=mq}
C {lab_pin.sym} 1500 800 0 0 {name=l292 lab=ph3}
C {lab_pin.sym} 1540 830 0 0 {name=l293 lab=foot}
C {lab_pin.sym} 1540 800 0 0 {name=l294 lab=vss}
C {sym/pfet.sym} 1400 960 0 0 {name=Nin_q_p6 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 930 0 0 {name=l295 lab=mq}
C {lab_pin.sym} 1380 960 0 0 {name=l296 lab=ph3}
C {lab_pin.sym} 1420 990 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1420 960 0 0 {name=l298 lab=vdd}
C {sym/nfet.sym} 1520 960 0 0 {name=Nin_q_n6 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 930 0 0 {name=l299 lab=mq}
C {lab_pin.sym} 1500 960 0 0 {name=l300 lab=ph3}
C {lab_pin.sym} 1540 990 0 0 {name=l301 lab=foot}
C {lab_pin.sym} 1540 960 0 0 {name=l302 lab=vss}
C {sym/pfet.sym} 1400 1120 0 0 {name=Nin_q_p7 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1420 1090 0 0 {name=l303 lab=mq}
C {lab_pin.sym} 1380 1120 0 0 {name=l304 lab=ph3}
C {lab_pin.sym} 1420 1150 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l306 lab=vdd}
C {sym/nfet.sym} 1520 1120 0 0 {name=Nin_q_n7 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1540 1090 0 0 {name=l307 lab=mq}
C {lab_pin.sym} 1500 1120 0 0 {name=l308 lab=ph3}
C {lab_pin.sym} 1540 1150 0 0 {name=l309 lab=foot}
C {lab_pin.sym} 1540 1120 0 0 {name=l310 lab=vss}
T {holds mq high in standby} 1640 -40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1640 40 0 0 {name=Nhold_q model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1660 10 0 0 {name=l311 lab=mq}
C {lab_pin.sym} 1620 40 0 0 {name=l312 lab=en}
C {lab_pin.sym} 1660 70 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1660 40 0 0 {name=l314 lab=vdd}
C {capa.sym} 1740 40 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1740 10 0 0 {name=l315 lab=mq}
C {lab_pin.sym} 1740 70 0 0 {name=l316 lab=vss}
C {sym/pfet.sym} 1840 0 0 0 {name=Ndrv_q_p0 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1860 -30 0 0 {name=l317 lab=ck_q}
C {lab_pin.sym} 1820 0 0 0 {name=l318 lab=mq}
C {lab_pin.sym} 1860 30 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l320 lab=vdd}
C {sym/nfet.sym} 1960 0 0 0 {name=Ndrv_q_n0 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1980 -30 0 0 {name=l321 lab=ck_q}
C {lab_pin.sym} 1940 0 0 0 {name=l322 lab=mq}
C {lab_pin.sym} 1980 30 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l324 lab=vss}
C {sym/pfet.sym} 1840 160 0 0 {name=Ndrv_q_p1 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1860 130 0 0 {name=l325 lab=ck_q}
C {lab_pin.sym} 1820 160 0 0 {name=l326 lab=mq}
C {lab_pin.sym} 1860 190 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1860 160 0 0 {name=l328 lab=vdd}
C {sym/nfet.sym} 1960 160 0 0 {name=Ndrv_q_n1 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1980 130 0 0 {name=l329 lab=ck_q}
C {lab_pin.sym} 1940 160 0 0 {name=l330 lab=mq}
C {lab_pin.sym} 1980 190 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1980 160 0 0 {name=l332 lab=vss}
C {sym/pfet.sym} 1840 320 0 0 {name=Ndrv_q_p2 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1860 290 0 0 {name=l333 lab=ck_q}
C {lab_pin.sym} 1820 320 0 0 {name=l334 lab=mq}
C {lab_pin.sym} 1860 350 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 1860 320 0 0 {name=l336 lab=vdd}
C {sym/nfet.sym} 1960 320 0 0 {name=Ndrv_q_n2 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1980 290 0 0 {name=l337 lab=ck_q}
C {lab_pin.sym} 1940 320 0 0 {name=l338 lab=mq}
C {lab_pin.sym} 1980 350 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 1980 320 0 0 {name=l340 lab=vss}
C {sym/pfet.sym} 1840 480 0 0 {name=Ndrv_q_p3 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1860 450 0 0 {name=l341 lab=ck_q}
C {lab_pin.sym} 1820 480 0 0 {name=l342 lab=mq}
C {lab_pin.sym} 1860 510 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1860 480 0 0 {name=l344 lab=vdd}
C {sym/nfet.sym} 1960 480 0 0 {name=Ndrv_q_n3 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1980 450 0 0 {name=l345 lab=ck_q}
C {lab_pin.sym} 1940 480 0 0 {name=l346 lab=mq}
C {lab_pin.sym} 1980 510 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1980 480 0 0 {name=l348 lab=vss}
C {sym/pfet.sym} 1840 640 0 0 {name=Ndrv_q_p4 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1860 610 0 0 {name=l349 lab=ck_q}
C {lab_pin.sym} 1820 640 0 0 {name=l350 lab=mq}
C {lab_pin.sym} 1860 670 0 0 {name=l351 lab=vdd}
C {lab_pin.sym} 1860 640 0 0 {name=l352 lab=vdd}
C {sym/nfet.sym} 1960 640 0 0 {name=Ndrv_q_n4 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1980 610 0 0 {name=l353 lab=ck_q}
C {lab_pin.sym} 1940 640 0 0 {name=l354 lab=mq}
C {lab_pin.sym} 1980 670 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1980 640 0 0 {name=l356 lab=vss}
C {sym/pfet.sym} 1840 800 0 0 {name=Ndrv_q_p5 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 1860 770 0 0 {name=l357 lab=ck_q}
C {lab_pin.sym} 1820 800 0 0 {name=l358 lab=mq}
C {lab_pin.sym} 1860 830 0 0 {name=l359 lab=vdd}
C {lab_pin.sym} 1860 800 0 0 {name=l360 lab=vdd}
C {sym/nfet.sym} 1960 800 0 0 {name=Ndrv_q_n5 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1980 770 0 0 {name=l361 lab=ck_q}
C {lab_pin.sym} 1940 800 0 0 {name=l362 lab=mq}
C {lab_pin.sym} 1980 830 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l364 lab=vss}
C {capa.sym} 2060 40 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2060 10 0 0 {name=l365 lab=ck_q}
C {lab_pin.sym} 2060 70 0 0 {name=l366 lab=vss}
C {sym/pfet.sym} 2100 0 0 0 {name=Nin_qb_p0 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 -30 0 0 {name=l367 lab=mqb}
C {lab_pin.sym} 2080 0 0 0 {name=l368 lab=ph7}
C {lab_pin.sym} 2120 30 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l370 lab=vdd}
C {sym/nfet.sym} 2220 0 0 0 {name=Nin_qb_n0 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 -30 0 0 {name=l371 lab=mqb}
C {lab_pin.sym} 2200 0 0 0 {name=l372 lab=ph7}
C {lab_pin.sym} 2240 30 0 0 {name=l373 lab=foot}
C {lab_pin.sym} 2240 0 0 0 {name=l374 lab=vss}
C {sym/pfet.sym} 2100 160 0 0 {name=Nin_qb_p1 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 130 0 0 {name=l375 lab=mqb}
C {lab_pin.sym} 2080 160 0 0 {name=l376 lab=ph7}
C {lab_pin.sym} 2120 190 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 2120 160 0 0 {name=l378 lab=vdd}
C {sym/nfet.sym} 2220 160 0 0 {name=Nin_qb_n1 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 130 0 0 {name=l379 lab=mqb}
C {lab_pin.sym} 2200 160 0 0 {name=l380 lab=ph7}
C {lab_pin.sym} 2240 190 0 0 {name=l381 lab=foot}
C {lab_pin.sym} 2240 160 0 0 {name=l382 lab=vss}
C {sym/pfet.sym} 2100 320 0 0 {name=Nin_qb_p2 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 290 0 0 {name=l383 lab=mqb}
C {lab_pin.sym} 2080 320 0 0 {name=l384 lab=ph7}
C {lab_pin.sym} 2120 350 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 2120 320 0 0 {name=l386 lab=vdd}
C {sym/nfet.sym} 2220 320 0 0 {name=Nin_qb_n2 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 290 0 0 {name=l387 lab=mqb}
C {lab_pin.sym} 2200 320 0 0 {name=l388 lab=ph7}
C {lab_pin.sym} 2240 350 0 0 {name=l389 lab=foot}
C {lab_pin.sym} 2240 320 0 0 {name=l390 lab=vss}
C {sym/pfet.sym} 2100 480 0 0 {name=Nin_qb_p3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 450 0 0 {name=l391 lab=mqb}
C {lab_pin.sym} 2080 480 0 0 {name=l392 lab=ph7}
C {lab_pin.sym} 2120 510 0 0 {name=l393 lab=vdd}
C {lab_pin.sym} 2120 480 0 0 {name=l394 lab=vdd}
C {sym/nfet.sym} 2220 480 0 0 {name=Nin_qb_n3 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 450 0 0 {name=l395 lab=mqb}
C {lab_pin.sym} 2200 480 0 0 {name=l396 lab=ph7}
C {lab_pin.sym} 2240 510 0 0 {name=l397 lab=foot}
C {lab_pin.sym} 2240 480 0 0 {name=l398 lab=vss}
C {sym/pfet.sym} 2100 640 0 0 {name=Nin_qb_p4 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 610 0 0 {name=l399 lab=mqb}
C {lab_pin.sym} 2080 640 0 0 {name=l400 lab=ph7}
C {lab_pin.sym} 2120 670 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 2120 640 0 0 {name=l402 lab=vdd}
C {sym/nfet.sym} 2220 640 0 0 {name=Nin_qb_n4 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 610 0 0 {name=l403 lab=mqb}
C {lab_pin.sym} 2200 640 0 0 {name=l404 lab=ph7}
C {lab_pin.sym} 2240 670 0 0 {name=l405 lab=foot}
C {lab_pin.sym} 2240 640 0 0 {name=l406 lab=vss}
C {sym/pfet.sym} 2100 800 0 0 {name=Nin_qb_p5 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 770 0 0 {name=l407 lab=mqb}
C {lab_pin.sym} 2080 800 0 0 {name=l408 lab=ph7}
C {lab_pin.sym} 2120 830 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l410 lab=vdd}
C {sym/nfet.sym} 2220 800 0 0 {name=Nin_qb_n5 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 770 0 0 {name=l411 lab=mqb}
C {lab_pin.sym} 2200 800 0 0 {name=l412 lab=ph7}
C {lab_pin.sym} 2240 830 0 0 {name=l413 lab=foot}
C {lab_pin.sym} 2240 800 0 0 {name=l414 lab=vss}
C {sym/pfet.sym} 2100 960 0 0 {name=Nin_qb_p6 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 930 0 0 {name=l415 lab=mqb}
C {lab_pin.sym} 2080 960 0 0 {name=l416 lab=ph7}
C {lab_pin.sym} 2120 990 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 2120 960 0 0 {name=l418 lab=vdd}
C {sym/nfet.sym} 2220 960 0 0 {name=Nin_qb_n6 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 930 0 0 {name=l419 lab=mqb}
C {lab_pin.sym} 2200 960 0 0 {name=l420 lab=ph7}
C {lab_pin.sym} 2240 990 0 0 {name=l421 lab=foot}
C {lab_pin.sym} 2240 960 0 0 {name=l422 lab=vss}
C {sym/pfet.sym} 2100 1120 0 0 {name=Nin_qb_p7 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2120 1090 0 0 {name=l423 lab=mqb}
C {lab_pin.sym} 2080 1120 0 0 {name=l424 lab=ph7}
C {lab_pin.sym} 2120 1150 0 0 {name=l425 lab=vdd}
C {lab_pin.sym} 2120 1120 0 0 {name=l426 lab=vdd}
C {sym/nfet.sym} 2220 1120 0 0 {name=Nin_qb_n7 model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 2240 1090 0 0 {name=l427 lab=mqb}
C {lab_pin.sym} 2200 1120 0 0 {name=l428 lab=ph7}
C {lab_pin.sym} 2240 1150 0 0 {name=l429 lab=foot}
C {lab_pin.sym} 2240 1120 0 0 {name=l430 lab=vss}
T {holds mqb high in standby} 2340 -40 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2340 40 0 0 {name=Nhold_qb model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2360 10 0 0 {name=l431 lab=mqb}
C {lab_pin.sym} 2320 40 0 0 {name=l432 lab=en}
C {lab_pin.sym} 2360 70 0 0 {name=l433 lab=vdd}
C {lab_pin.sym} 2360 40 0 0 {name=l434 lab=vdd}
C {capa.sym} 2440 40 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2440 10 0 0 {name=l435 lab=mqb}
C {lab_pin.sym} 2440 70 0 0 {name=l436 lab=vss}
C {sym/pfet.sym} 2540 0 0 0 {name=Ndrv_qb_p0 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 2560 -30 0 0 {name=l437 lab=ck_qb}
C {lab_pin.sym} 2520 0 0 0 {name=l438 lab=mqb}
C {lab_pin.sym} 2560 30 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 2560 0 0 0 {name=l440 lab=vdd}
C {sym/nfet.sym} 2660 0 0 0 {name=Ndrv_qb_n0 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2680 -30 0 0 {name=l441 lab=ck_qb}
C {lab_pin.sym} 2640 0 0 0 {name=l442 lab=mqb}
C {lab_pin.sym} 2680 30 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l444 lab=vss}
C {sym/pfet.sym} 2540 160 0 0 {name=Ndrv_qb_p1 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 2560 130 0 0 {name=l445 lab=ck_qb}
C {lab_pin.sym} 2520 160 0 0 {name=l446 lab=mqb}
C {lab_pin.sym} 2560 190 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 2560 160 0 0 {name=l448 lab=vdd}
C {sym/nfet.sym} 2660 160 0 0 {name=Ndrv_qb_n1 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2680 130 0 0 {name=l449 lab=ck_qb}
C {lab_pin.sym} 2640 160 0 0 {name=l450 lab=mqb}
C {lab_pin.sym} 2680 190 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 2680 160 0 0 {name=l452 lab=vss}
C {sym/pfet.sym} 2540 320 0 0 {name=Ndrv_qb_p2 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 2560 290 0 0 {name=l453 lab=ck_qb}
C {lab_pin.sym} 2520 320 0 0 {name=l454 lab=mqb}
C {lab_pin.sym} 2560 350 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 2560 320 0 0 {name=l456 lab=vdd}
C {sym/nfet.sym} 2660 320 0 0 {name=Ndrv_qb_n2 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2680 290 0 0 {name=l457 lab=ck_qb}
C {lab_pin.sym} 2640 320 0 0 {name=l458 lab=mqb}
C {lab_pin.sym} 2680 350 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 2680 320 0 0 {name=l460 lab=vss}
C {sym/pfet.sym} 2540 480 0 0 {name=Ndrv_qb_p3 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 2560 450 0 0 {name=l461 lab=ck_qb}
C {lab_pin.sym} 2520 480 0 0 {name=l462 lab=mqb}
C {lab_pin.sym} 2560 510 0 0 {name=l463 lab=vdd}
C {lab_pin.sym} 2560 480 0 0 {name=l464 lab=vdd}
C {sym/nfet.sym} 2660 480 0 0 {name=Ndrv_qb_n3 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2680 450 0 0 {name=l465 lab=ck_qb}
C {lab_pin.sym} 2640 480 0 0 {name=l466 lab=mqb}
C {lab_pin.sym} 2680 510 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 2680 480 0 0 {name=l468 lab=vss}
C {sym/pfet.sym} 2540 640 0 0 {name=Ndrv_qb_p4 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 2560 610 0 0 {name=l469 lab=ck_qb}
C {lab_pin.sym} 2520 640 0 0 {name=l470 lab=mqb}
C {lab_pin.sym} 2560 670 0 0 {name=l471 lab=vdd}
C {lab_pin.sym} 2560 640 0 0 {name=l472 lab=vdd}
C {sym/nfet.sym} 2660 640 0 0 {name=Ndrv_qb_n4 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2680 610 0 0 {name=l473 lab=ck_qb}
C {lab_pin.sym} 2640 640 0 0 {name=l474 lab=mqb}
C {lab_pin.sym} 2680 670 0 0 {name=l475 lab=vss}
C {lab_pin.sym} 2680 640 0 0 {name=l476 lab=vss}
C {sym/pfet.sym} 2540 800 0 0 {name=Ndrv_qb_p5 model=pmos_lvt nfin=10 l=21n}
C {lab_pin.sym} 2560 770 0 0 {name=l477 lab=ck_qb}
C {lab_pin.sym} 2520 800 0 0 {name=l478 lab=mqb}
C {lab_pin.sym} 2560 830 0 0 {name=l479 lab=vdd}
C {lab_pin.sym} 2560 800 0 0 {name=l480 lab=vdd}
C {sym/nfet.sym} 2660 800 0 0 {name=Ndrv_qb_n5 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 2680 770 0 0 {name=l481 lab=ck_qb}
C {lab_pin.sym} 2640 800 0 0 {name=l482 lab=mqb}
C {lab_pin.sym} 2680 830 0 0 {name=l483 lab=vss}
C {lab_pin.sym} 2680 800 0 0 {name=l484 lab=vss}
C {capa.sym} 2760 40 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2760 10 0 0 {name=l485 lab=ck_qb}
C {lab_pin.sym} 2760 70 0 0 {name=l486 lab=vss}

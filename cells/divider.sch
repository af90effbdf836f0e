v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 4/5 prescaler and a 2-bit counter clocked by it: N = 4 (3 + n4) + 2 n1 + n0. Only the three prescaler flip-flops run at ck, and the counter and mod5b have two ck periods to settle. n2 and n3 are unused: from 12 to 19 both equal the inverse of n4} 40 -20 0 0 0.2 0.2 {}
T {rstb is sampled on the falling ck edge, so every flip-flop leaves reset in the low phase and div rises after the next rising edge} 40 20 0 0 0.2 0.2 {}
T {3 fins on the ring node, trip point pulled low for its 0.5 V swing} 40 60 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 120 0 0 {name=Npin model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 90 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 120 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 150 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 0 280 0 0 {name=Nnin model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 250 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 280 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 20 310 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l8 lab=vss}
T {2 fins: eleven clock gates} 40 420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 480 0 0 {name=Npclk model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 450 0 0 {name=l9 lab=clk}
C {lab_pin.sym} -20 480 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 20 510 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 0 640 0 0 {name=Nnclk model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 610 0 0 {name=l13 lab=clk}
C {lab_pin.sym} -20 640 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 20 670 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l16 lab=vss}
T {clk3 rises two gates after clk and falls with it, so s2 settles before the output stages evaluate} 40 780 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 840 0 0 {name=Npdly model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 810 0 0 {name=l17 lab=clkdb}
C {lab_pin.sym} -20 840 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 20 870 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 0 1000 0 0 {name=Nndly model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=clkdb}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 0 1160 0 0 {name=Npc31 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 1130 0 0 {name=l25 lab=c3_a}
C {lab_pin.sym} -20 1160 0 0 {name=l26 lab=clkdb}
C {lab_pin.sym} 20 1190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1160 0 0 {name=l28 lab=vdd}
C {sym/pfet.sym} 0 1320 0 0 {name=Npc32 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 1290 0 0 {name=l29 lab=clk3}
C {lab_pin.sym} -20 1320 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 20 1350 0 0 {name=l31 lab=c3_a}
C {lab_pin.sym} 20 1320 0 0 {name=l32 lab=vdd}
C {sym/nfet.sym} 320 0 0 0 {name=Nnc31 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 -30 0 0 {name=l33 lab=clk3}
C {lab_pin.sym} 300 0 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 340 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l36 lab=vss}
C {sym/nfet.sym} 320 160 0 0 {name=Nnc32 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 130 0 0 {name=l37 lab=clk3}
C {lab_pin.sym} 300 160 0 0 {name=l38 lab=clkdb}
C {lab_pin.sym} 340 190 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 160 0 0 {name=l40 lab=vss}
T {prescaler flip-flops, 1 fin: they work to 10 GHz at ss} 360 300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 320 360 0 0 {name=Npq11 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 330 0 0 {name=l41 lab=q1_s1}
C {lab_pin.sym} 300 360 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 340 390 0 0 {name=l43 lab=q1_a}
C {lab_pin.sym} 340 360 0 0 {name=l44 lab=vdd}
C {sym/pfet.sym} 320 520 0 0 {name=Npq12 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 490 0 0 {name=l45 lab=q1_a}
C {lab_pin.sym} 300 520 0 0 {name=l46 lab=q2}
C {lab_pin.sym} 340 550 0 0 {name=l47 lab=q1_b}
C {lab_pin.sym} 340 520 0 0 {name=l48 lab=vdd}
C {sym/pfet.sym} 320 680 0 0 {name=Npq13 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 650 0 0 {name=l49 lab=q1_b}
C {lab_pin.sym} 300 680 0 0 {name=l50 lab=q3}
C {lab_pin.sym} 340 710 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 340 680 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 320 840 0 0 {name=Nnq11 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 810 0 0 {name=l53 lab=q1_s1}
C {lab_pin.sym} 300 840 0 0 {name=l54 lab=q2}
C {lab_pin.sym} 340 870 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 340 840 0 0 {name=l56 lab=vss}
C {sym/nfet.sym} 320 1000 0 0 {name=Nnq12 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 970 0 0 {name=l57 lab=q1_s1}
C {lab_pin.sym} 300 1000 0 0 {name=l58 lab=q3}
C {lab_pin.sym} 340 1030 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 340 1000 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 320 1160 0 0 {name=Npq14 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 1130 0 0 {name=l61 lab=q1_s2}
C {lab_pin.sym} 300 1160 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 340 1190 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 340 1160 0 0 {name=l64 lab=vdd}
C {sym/nfet.sym} 320 1320 0 0 {name=Nnq14 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 340 1290 0 0 {name=l65 lab=q1_s2}
C {lab_pin.sym} 300 1320 0 0 {name=l66 lab=q1_s1}
C {lab_pin.sym} 340 1350 0 0 {name=l67 lab=q1_m}
C {lab_pin.sym} 340 1320 0 0 {name=l68 lab=vss}
C {sym/nfet.sym} 640 0 0 0 {name=Nnq15 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 -30 0 0 {name=l69 lab=q1_m}
C {lab_pin.sym} 620 0 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 660 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 640 160 0 0 {name=Npq16 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 130 0 0 {name=l73 lab=q1}
C {lab_pin.sym} 620 160 0 0 {name=l74 lab=q1_s2}
C {lab_pin.sym} 660 190 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l76 lab=vdd}
C {sym/pfet.sym} 640 320 0 0 {name=Npq15 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 290 0 0 {name=l77 lab=q1}
C {lab_pin.sym} 620 320 0 0 {name=l78 lab=reset_b}
C {lab_pin.sym} 660 350 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 660 320 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 640 480 0 0 {name=Nnq16 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 450 0 0 {name=l81 lab=q1}
C {lab_pin.sym} 620 480 0 0 {name=l82 lab=clk3}
C {lab_pin.sym} 660 510 0 0 {name=l83 lab=q1_n}
C {lab_pin.sym} 660 480 0 0 {name=l84 lab=vss}
C {sym/nfet.sym} 640 640 0 0 {name=Nnq17 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 610 0 0 {name=l85 lab=q1_n}
C {lab_pin.sym} 620 640 0 0 {name=l86 lab=q1_s2}
C {lab_pin.sym} 660 670 0 0 {name=l87 lab=q1_k}
C {lab_pin.sym} 660 640 0 0 {name=l88 lab=vss}
C {sym/nfet.sym} 640 800 0 0 {name=Nnq18 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 770 0 0 {name=l89 lab=q1_k}
C {lab_pin.sym} 620 800 0 0 {name=l90 lab=reset_b}
C {lab_pin.sym} 660 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 660 800 0 0 {name=l92 lab=vss}
C {sym/pfet.sym} 640 960 0 0 {name=Npq2b1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 930 0 0 {name=l93 lab=q2b_s1}
C {lab_pin.sym} 620 960 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 660 990 0 0 {name=l95 lab=q2b_a}
C {lab_pin.sym} 660 960 0 0 {name=l96 lab=vdd}
C {sym/pfet.sym} 640 1120 0 0 {name=Npq2b2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 1090 0 0 {name=l97 lab=q2b_a}
C {lab_pin.sym} 620 1120 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 660 1150 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 660 1120 0 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 640 1280 0 0 {name=Nnq2b1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 660 1250 0 0 {name=l101 lab=q2b_s1}
C {lab_pin.sym} 620 1280 0 0 {name=l102 lab=q1}
C {lab_pin.sym} 660 1310 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 660 1280 0 0 {name=l104 lab=vss}
C {sym/pfet.sym} 960 0 0 0 {name=Npq2b4 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 -30 0 0 {name=l105 lab=q2b_s2}
C {lab_pin.sym} 940 0 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 980 30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l108 lab=vdd}
C {sym/nfet.sym} 960 160 0 0 {name=Nnq2b4 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 130 0 0 {name=l109 lab=q2b_s2}
C {lab_pin.sym} 940 160 0 0 {name=l110 lab=q2b_s1}
C {lab_pin.sym} 980 190 0 0 {name=l111 lab=q2b_m}
C {lab_pin.sym} 980 160 0 0 {name=l112 lab=vss}
C {sym/nfet.sym} 960 320 0 0 {name=Nnq2b5 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 290 0 0 {name=l113 lab=q2b_m}
C {lab_pin.sym} 940 320 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 980 350 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 980 320 0 0 {name=l116 lab=vss}
C {sym/pfet.sym} 960 480 0 0 {name=Npq2b6 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 450 0 0 {name=l117 lab=q2b}
C {lab_pin.sym} 940 480 0 0 {name=l118 lab=q2b_s2}
C {lab_pin.sym} 980 510 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l120 lab=vdd}
C {sym/pfet.sym} 960 640 0 0 {name=Npq2b5 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 610 0 0 {name=l121 lab=q2b}
C {lab_pin.sym} 940 640 0 0 {name=l122 lab=reset_b}
C {lab_pin.sym} 980 670 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 980 640 0 0 {name=l124 lab=vdd}
C {sym/nfet.sym} 960 800 0 0 {name=Nnq2b6 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 770 0 0 {name=l125 lab=q2b}
C {lab_pin.sym} 940 800 0 0 {name=l126 lab=clk3}
C {lab_pin.sym} 980 830 0 0 {name=l127 lab=q2b_n}
C {lab_pin.sym} 980 800 0 0 {name=l128 lab=vss}
C {sym/nfet.sym} 960 960 0 0 {name=Nnq2b7 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 930 0 0 {name=l129 lab=q2b_n}
C {lab_pin.sym} 940 960 0 0 {name=l130 lab=q2b_s2}
C {lab_pin.sym} 980 990 0 0 {name=l131 lab=q2b_k}
C {lab_pin.sym} 980 960 0 0 {name=l132 lab=vss}
C {sym/nfet.sym} 960 1120 0 0 {name=Nnq2b8 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 1090 0 0 {name=l133 lab=q2b_k}
C {lab_pin.sym} 940 1120 0 0 {name=l134 lab=reset_b}
C {lab_pin.sym} 980 1150 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 980 1120 0 0 {name=l136 lab=vss}
C {sym/pfet.sym} 960 1280 0 0 {name=Npq31 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 980 1250 0 0 {name=l137 lab=q3_s1}
C {lab_pin.sym} 940 1280 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 980 1310 0 0 {name=l139 lab=q3_a}
C {lab_pin.sym} 980 1280 0 0 {name=l140 lab=vdd}
C {sym/pfet.sym} 1280 0 0 0 {name=Npq32 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 -30 0 0 {name=l141 lab=q3_a}
C {lab_pin.sym} 1260 0 0 0 {name=l142 lab=q2b}
C {lab_pin.sym} 1300 30 0 0 {name=l143 lab=q3_b}
C {lab_pin.sym} 1300 0 0 0 {name=l144 lab=vdd}
C {sym/pfet.sym} 1280 160 0 0 {name=Npq33 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 130 0 0 {name=l145 lab=q3_b}
C {lab_pin.sym} 1260 160 0 0 {name=l146 lab=mod5b}
C {lab_pin.sym} 1300 190 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1300 160 0 0 {name=l148 lab=vdd}
C {sym/nfet.sym} 1280 320 0 0 {name=Nnq31 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 290 0 0 {name=l149 lab=q3_s1}
C {lab_pin.sym} 1260 320 0 0 {name=l150 lab=q2b}
C {lab_pin.sym} 1300 350 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1300 320 0 0 {name=l152 lab=vss}
C {sym/nfet.sym} 1280 480 0 0 {name=Nnq32 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 450 0 0 {name=l153 lab=q3_s1}
C {lab_pin.sym} 1260 480 0 0 {name=l154 lab=mod5b}
C {lab_pin.sym} 1300 510 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1300 480 0 0 {name=l156 lab=vss}
C {sym/pfet.sym} 1280 640 0 0 {name=Npq34 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 610 0 0 {name=l157 lab=q3_s2}
C {lab_pin.sym} 1260 640 0 0 {name=l158 lab=clk}
C {lab_pin.sym} 1300 670 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1300 640 0 0 {name=l160 lab=vdd}
C {sym/nfet.sym} 1280 800 0 0 {name=Nnq34 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 770 0 0 {name=l161 lab=q3_s2}
C {lab_pin.sym} 1260 800 0 0 {name=l162 lab=q3_s1}
C {lab_pin.sym} 1300 830 0 0 {name=l163 lab=q3_m}
C {lab_pin.sym} 1300 800 0 0 {name=l164 lab=vss}
C {sym/nfet.sym} 1280 960 0 0 {name=Nnq35 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 930 0 0 {name=l165 lab=q3_m}
C {lab_pin.sym} 1260 960 0 0 {name=l166 lab=clk}
C {lab_pin.sym} 1300 990 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1300 960 0 0 {name=l168 lab=vss}
C {sym/pfet.sym} 1280 1120 0 0 {name=Npq35 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 1090 0 0 {name=l169 lab=q3_r}
C {lab_pin.sym} 1260 1120 0 0 {name=l170 lab=reset}
C {lab_pin.sym} 1300 1150 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1300 1120 0 0 {name=l172 lab=vdd}
C {sym/pfet.sym} 1280 1280 0 0 {name=Npq36 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1300 1250 0 0 {name=l173 lab=q3}
C {lab_pin.sym} 1260 1280 0 0 {name=l174 lab=q3_s2}
C {lab_pin.sym} 1300 1310 0 0 {name=l175 lab=q3_r}
C {lab_pin.sym} 1300 1280 0 0 {name=l176 lab=vdd}
C {sym/nfet.sym} 1600 0 0 0 {name=Nnq36 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1620 -30 0 0 {name=l177 lab=q3}
C {lab_pin.sym} 1580 0 0 0 {name=l178 lab=clk3}
C {lab_pin.sym} 1620 30 0 0 {name=l179 lab=q3_n}
C {lab_pin.sym} 1620 0 0 0 {name=l180 lab=vss}
C {sym/nfet.sym} 1600 160 0 0 {name=Nnq37 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1620 130 0 0 {name=l181 lab=q3_n}
C {lab_pin.sym} 1580 160 0 0 {name=l182 lab=q3_s2}
C {lab_pin.sym} 1620 190 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1620 160 0 0 {name=l184 lab=vss}
C {sym/nfet.sym} 1600 320 0 0 {name=Nnq38 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1620 290 0 0 {name=l185 lab=q3}
C {lab_pin.sym} 1580 320 0 0 {name=l186 lab=reset}
C {lab_pin.sym} 1620 350 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l188 lab=vss}
T {2 fins: feedback and both counter clocks} 1640 460 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 520 0 0 {name=Npq2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 490 0 0 {name=l189 lab=q2}
C {lab_pin.sym} 1580 520 0 0 {name=l190 lab=q2b}
C {lab_pin.sym} 1620 550 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1620 520 0 0 {name=l192 lab=vdd}
C {sym/nfet.sym} 1600 680 0 0 {name=Nnq2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1620 650 0 0 {name=l193 lab=q2}
C {lab_pin.sym} 1580 680 0 0 {name=l194 lab=q2b}
C {lab_pin.sym} 1620 710 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1620 680 0 0 {name=l196 lab=vss}
T {counter runs at a quarter of ck, q2c late like clk3} 1640 820 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1600 880 0 0 {name=Npqdly model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1620 850 0 0 {name=l197 lab=q2db}
C {lab_pin.sym} 1580 880 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 1620 910 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1620 880 0 0 {name=l200 lab=vdd}
C {sym/nfet.sym} 1600 1040 0 0 {name=Nnqdly model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1620 1010 0 0 {name=l201 lab=q2db}
C {lab_pin.sym} 1580 1040 0 0 {name=l202 lab=q2}
C {lab_pin.sym} 1620 1070 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l204 lab=vss}
C {sym/pfet.sym} 1600 1200 0 0 {name=Npqc1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1620 1170 0 0 {name=l205 lab=qc_a}
C {lab_pin.sym} 1580 1200 0 0 {name=l206 lab=q2db}
C {lab_pin.sym} 1620 1230 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l208 lab=vdd}
C {sym/pfet.sym} 1600 1360 0 0 {name=Npqc2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1620 1330 0 0 {name=l209 lab=q2c}
C {lab_pin.sym} 1580 1360 0 0 {name=l210 lab=q2b}
C {lab_pin.sym} 1620 1390 0 0 {name=l211 lab=qc_a}
C {lab_pin.sym} 1620 1360 0 0 {name=l212 lab=vdd}
C {sym/nfet.sym} 1920 0 0 0 {name=Nnqc1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 -30 0 0 {name=l213 lab=q2c}
C {lab_pin.sym} 1900 0 0 0 {name=l214 lab=q2b}
C {lab_pin.sym} 1940 30 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l216 lab=vss}
C {sym/nfet.sym} 1920 160 0 0 {name=Nnqc2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 130 0 0 {name=l217 lab=q2c}
C {lab_pin.sym} 1900 160 0 0 {name=l218 lab=q2db}
C {lab_pin.sym} 1940 190 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1940 160 0 0 {name=l220 lab=vss}
C {sym/pfet.sym} 1920 320 0 0 {name=Npub1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 290 0 0 {name=l221 lab=ub_s1}
C {lab_pin.sym} 1900 320 0 0 {name=l222 lab=q2}
C {lab_pin.sym} 1940 350 0 0 {name=l223 lab=ub_a}
C {lab_pin.sym} 1940 320 0 0 {name=l224 lab=vdd}
C {sym/pfet.sym} 1920 480 0 0 {name=Npub2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 450 0 0 {name=l225 lab=ub_a}
C {lab_pin.sym} 1900 480 0 0 {name=l226 lab=vb}
C {lab_pin.sym} 1940 510 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1940 480 0 0 {name=l228 lab=vdd}
C {sym/pfet.sym} 1920 640 0 0 {name=Npub3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 610 0 0 {name=l229 lab=ub_a}
C {lab_pin.sym} 1900 640 0 0 {name=l230 lab=ub}
C {lab_pin.sym} 1940 670 0 0 {name=l231 lab=ub_b}
C {lab_pin.sym} 1940 640 0 0 {name=l232 lab=vdd}
C {sym/pfet.sym} 1920 800 0 0 {name=Npub9 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 770 0 0 {name=l233 lab=ub_b}
C {lab_pin.sym} 1900 800 0 0 {name=l234 lab=n4}
C {lab_pin.sym} 1940 830 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1940 800 0 0 {name=l236 lab=vdd}
C {sym/nfet.sym} 1920 960 0 0 {name=Nnub1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 930 0 0 {name=l237 lab=ub_s1}
C {lab_pin.sym} 1900 960 0 0 {name=l238 lab=vb}
C {lab_pin.sym} 1940 990 0 0 {name=l239 lab=ub_k}
C {lab_pin.sym} 1940 960 0 0 {name=l240 lab=vss}
C {sym/nfet.sym} 1920 1120 0 0 {name=Nnub2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 1090 0 0 {name=l241 lab=ub_k}
C {lab_pin.sym} 1900 1120 0 0 {name=l242 lab=ub}
C {lab_pin.sym} 1940 1150 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1940 1120 0 0 {name=l244 lab=vss}
C {sym/nfet.sym} 1920 1280 0 0 {name=Nnub3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1940 1250 0 0 {name=l245 lab=ub_k}
C {lab_pin.sym} 1900 1280 0 0 {name=l246 lab=n4}
C {lab_pin.sym} 1940 1310 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1940 1280 0 0 {name=l248 lab=vss}
C {sym/pfet.sym} 2240 0 0 0 {name=Npub4 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 -30 0 0 {name=l249 lab=ub_s2}
C {lab_pin.sym} 2220 0 0 0 {name=l250 lab=q2}
C {lab_pin.sym} 2260 30 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l252 lab=vdd}
C {sym/nfet.sym} 2240 160 0 0 {name=Nnub4 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 130 0 0 {name=l253 lab=ub_s2}
C {lab_pin.sym} 2220 160 0 0 {name=l254 lab=ub_s1}
C {lab_pin.sym} 2260 190 0 0 {name=l255 lab=ub_m}
C {lab_pin.sym} 2260 160 0 0 {name=l256 lab=vss}
C {sym/nfet.sym} 2240 320 0 0 {name=Nnub5 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 290 0 0 {name=l257 lab=ub_m}
C {lab_pin.sym} 2220 320 0 0 {name=l258 lab=q2}
C {lab_pin.sym} 2260 350 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 2260 320 0 0 {name=l260 lab=vss}
C {sym/pfet.sym} 2240 480 0 0 {name=Npub5 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 450 0 0 {name=l261 lab=ub_r}
C {lab_pin.sym} 2220 480 0 0 {name=l262 lab=reset}
C {lab_pin.sym} 2260 510 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 2260 480 0 0 {name=l264 lab=vdd}
C {sym/pfet.sym} 2240 640 0 0 {name=Npub6 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 610 0 0 {name=l265 lab=ub}
C {lab_pin.sym} 2220 640 0 0 {name=l266 lab=ub_s2}
C {lab_pin.sym} 2260 670 0 0 {name=l267 lab=ub_r}
C {lab_pin.sym} 2260 640 0 0 {name=l268 lab=vdd}
C {sym/nfet.sym} 2240 800 0 0 {name=Nnub6 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 770 0 0 {name=l269 lab=ub}
C {lab_pin.sym} 2220 800 0 0 {name=l270 lab=q2c}
C {lab_pin.sym} 2260 830 0 0 {name=l271 lab=ub_n}
C {lab_pin.sym} 2260 800 0 0 {name=l272 lab=vss}
C {sym/nfet.sym} 2240 960 0 0 {name=Nnub7 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 930 0 0 {name=l273 lab=ub_n}
C {lab_pin.sym} 2220 960 0 0 {name=l274 lab=ub_s2}
C {lab_pin.sym} 2260 990 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 2260 960 0 0 {name=l276 lab=vss}
C {sym/nfet.sym} 2240 1120 0 0 {name=Nnub8 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 1090 0 0 {name=l277 lab=ub}
C {lab_pin.sym} 2220 1120 0 0 {name=l278 lab=reset}
C {lab_pin.sym} 2260 1150 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2260 1120 0 0 {name=l280 lab=vss}
C {sym/pfet.sym} 2240 1280 0 0 {name=Npv1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2260 1250 0 0 {name=l281 lab=v_s1}
C {lab_pin.sym} 2220 1280 0 0 {name=l282 lab=q2}
C {lab_pin.sym} 2260 1310 0 0 {name=l283 lab=v_a}
C {lab_pin.sym} 2260 1280 0 0 {name=l284 lab=vdd}
C {sym/pfet.sym} 2560 0 0 0 {name=Npv2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 -30 0 0 {name=l285 lab=v_a}
C {lab_pin.sym} 2540 0 0 0 {name=l286 lab=ub}
C {lab_pin.sym} 2580 30 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l288 lab=vdd}
C {sym/nfet.sym} 2560 160 0 0 {name=Nnv1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 130 0 0 {name=l289 lab=v_s1}
C {lab_pin.sym} 2540 160 0 0 {name=l290 lab=ub}
C {lab_pin.sym} 2580 190 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 2580 160 0 0 {name=l292 lab=vss}
C {sym/pfet.sym} 2560 320 0 0 {name=Npv4 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 290 0 0 {name=l293 lab=v_s2}
C {lab_pin.sym} 2540 320 0 0 {name=l294 lab=q2}
C {lab_pin.sym} 2580 350 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 2580 320 0 0 {name=l296 lab=vdd}
C {sym/nfet.sym} 2560 480 0 0 {name=Nnv4 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 450 0 0 {name=l297 lab=v_s2}
C {lab_pin.sym} 2540 480 0 0 {name=l298 lab=v_s1}
C {lab_pin.sym} 2580 510 0 0 {name=l299 lab=v_m}
C {lab_pin.sym} 2580 480 0 0 {name=l300 lab=vss}
C {sym/nfet.sym} 2560 640 0 0 {name=Nnv5 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 610 0 0 {name=l301 lab=v_m}
C {lab_pin.sym} 2540 640 0 0 {name=l302 lab=q2}
C {lab_pin.sym} 2580 670 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 2580 640 0 0 {name=l304 lab=vss}
C {sym/pfet.sym} 2560 800 0 0 {name=Npv5 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 770 0 0 {name=l305 lab=v_r}
C {lab_pin.sym} 2540 800 0 0 {name=l306 lab=reset}
C {lab_pin.sym} 2580 830 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 2580 800 0 0 {name=l308 lab=vdd}
C {sym/pfet.sym} 2560 960 0 0 {name=Npv6 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 930 0 0 {name=l309 lab=v}
C {lab_pin.sym} 2540 960 0 0 {name=l310 lab=v_s2}
C {lab_pin.sym} 2580 990 0 0 {name=l311 lab=v_r}
C {lab_pin.sym} 2580 960 0 0 {name=l312 lab=vdd}
C {sym/nfet.sym} 2560 1120 0 0 {name=Nnv6 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 1090 0 0 {name=l313 lab=v}
C {lab_pin.sym} 2540 1120 0 0 {name=l314 lab=q2c}
C {lab_pin.sym} 2580 1150 0 0 {name=l315 lab=v_n}
C {lab_pin.sym} 2580 1120 0 0 {name=l316 lab=vss}
C {sym/nfet.sym} 2560 1280 0 0 {name=Nnv7 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2580 1250 0 0 {name=l317 lab=v_n}
C {lab_pin.sym} 2540 1280 0 0 {name=l318 lab=v_s2}
C {lab_pin.sym} 2580 1310 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2580 1280 0 0 {name=l320 lab=vss}
C {sym/nfet.sym} 2880 0 0 0 {name=Nnv8 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 -30 0 0 {name=l321 lab=v}
C {lab_pin.sym} 2860 0 0 0 {name=l322 lab=reset}
C {lab_pin.sym} 2900 30 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 2900 0 0 0 {name=l324 lab=vss}
C {sym/pfet.sym} 2880 160 0 0 {name=Npvb model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 130 0 0 {name=l325 lab=vb}
C {lab_pin.sym} 2860 160 0 0 {name=l326 lab=v}
C {lab_pin.sym} 2900 190 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 2900 160 0 0 {name=l328 lab=vdd}
C {sym/nfet.sym} 2880 320 0 0 {name=Nnvb model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 290 0 0 {name=l329 lab=vb}
C {lab_pin.sym} 2860 320 0 0 {name=l330 lab=v}
C {lab_pin.sym} 2900 350 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 2900 320 0 0 {name=l332 lab=vss}
T {mod5b low makes this prescaler cycle 5 clocks} 2920 460 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2880 520 0 0 {name=Npm1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 490 0 0 {name=l333 lab=m_p}
C {lab_pin.sym} 2860 520 0 0 {name=l334 lab=n1}
C {lab_pin.sym} 2900 550 0 0 {name=l335 lab=vdd}
C {lab_pin.sym} 2900 520 0 0 {name=l336 lab=vdd}
C {sym/pfet.sym} 2880 680 0 0 {name=Npm2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 650 0 0 {name=l337 lab=m_p}
C {lab_pin.sym} 2860 680 0 0 {name=l338 lab=vb}
C {lab_pin.sym} 2900 710 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 2900 680 0 0 {name=l340 lab=vdd}
C {sym/pfet.sym} 2880 840 0 0 {name=Npm3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 810 0 0 {name=l341 lab=mod5b}
C {lab_pin.sym} 2860 840 0 0 {name=l342 lab=n0}
C {lab_pin.sym} 2900 870 0 0 {name=l343 lab=m_p}
C {lab_pin.sym} 2900 840 0 0 {name=l344 lab=vdd}
C {sym/pfet.sym} 2880 1000 0 0 {name=Npm4 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 970 0 0 {name=l345 lab=mod5b}
C {lab_pin.sym} 2860 1000 0 0 {name=l346 lab=ub}
C {lab_pin.sym} 2900 1030 0 0 {name=l347 lab=m_p}
C {lab_pin.sym} 2900 1000 0 0 {name=l348 lab=vdd}
C {sym/pfet.sym} 2880 1160 0 0 {name=Npm5 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 1130 0 0 {name=l349 lab=mod5b}
C {lab_pin.sym} 2860 1160 0 0 {name=l350 lab=v}
C {lab_pin.sym} 2900 1190 0 0 {name=l351 lab=m_p}
C {lab_pin.sym} 2900 1160 0 0 {name=l352 lab=vdd}
C {sym/nfet.sym} 2880 1320 0 0 {name=Nnm1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 2900 1290 0 0 {name=l353 lab=mod5b}
C {lab_pin.sym} 2860 1320 0 0 {name=l354 lab=n1}
C {lab_pin.sym} 2900 1350 0 0 {name=l355 lab=m_n1}
C {lab_pin.sym} 2900 1320 0 0 {name=l356 lab=vss}
C {sym/nfet.sym} 3200 0 0 0 {name=Nnm2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 -30 0 0 {name=l357 lab=m_n1}
C {lab_pin.sym} 3180 0 0 0 {name=l358 lab=vb}
C {lab_pin.sym} 3220 30 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l360 lab=vss}
C {sym/nfet.sym} 3200 160 0 0 {name=Nnm3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 130 0 0 {name=l361 lab=mod5b}
C {lab_pin.sym} 3180 160 0 0 {name=l362 lab=n0}
C {lab_pin.sym} 3220 190 0 0 {name=l363 lab=m_n2}
C {lab_pin.sym} 3220 160 0 0 {name=l364 lab=vss}
C {sym/nfet.sym} 3200 320 0 0 {name=Nnm4 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 290 0 0 {name=l365 lab=m_n2}
C {lab_pin.sym} 3180 320 0 0 {name=l366 lab=ub}
C {lab_pin.sym} 3220 350 0 0 {name=l367 lab=m_n3}
C {lab_pin.sym} 3220 320 0 0 {name=l368 lab=vss}
C {sym/nfet.sym} 3200 480 0 0 {name=Nnm5 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 450 0 0 {name=l369 lab=m_n3}
C {lab_pin.sym} 3180 480 0 0 {name=l370 lab=v}
C {lab_pin.sym} 3220 510 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 3220 480 0 0 {name=l372 lab=vss}
T {reset synchronizer on the falling ck edge} 3240 620 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3200 680 0 0 {name=Nprs1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 650 0 0 {name=l373 lab=rs_s1}
C {lab_pin.sym} 3180 680 0 0 {name=l374 lab=clkb}
C {lab_pin.sym} 3220 710 0 0 {name=l375 lab=rs_a}
C {lab_pin.sym} 3220 680 0 0 {name=l376 lab=vdd}
C {sym/pfet.sym} 3200 840 0 0 {name=Nprs2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 810 0 0 {name=l377 lab=rs_a}
C {lab_pin.sym} 3180 840 0 0 {name=l378 lab=rstb}
C {lab_pin.sym} 3220 870 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 3220 840 0 0 {name=l380 lab=vdd}
C {sym/nfet.sym} 3200 1000 0 0 {name=Nnrs1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 970 0 0 {name=l381 lab=rs_s1}
C {lab_pin.sym} 3180 1000 0 0 {name=l382 lab=rstb}
C {lab_pin.sym} 3220 1030 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 3220 1000 0 0 {name=l384 lab=vss}
C {sym/pfet.sym} 3200 1160 0 0 {name=Nprs4 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 1130 0 0 {name=l385 lab=rs_s2}
C {lab_pin.sym} 3180 1160 0 0 {name=l386 lab=clkb}
C {lab_pin.sym} 3220 1190 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 3220 1160 0 0 {name=l388 lab=vdd}
C {sym/nfet.sym} 3200 1320 0 0 {name=Nnrs4 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3220 1290 0 0 {name=l389 lab=rs_s2}
C {lab_pin.sym} 3180 1320 0 0 {name=l390 lab=rs_s1}
C {lab_pin.sym} 3220 1350 0 0 {name=l391 lab=rs_m}
C {lab_pin.sym} 3220 1320 0 0 {name=l392 lab=vss}
C {sym/nfet.sym} 3520 0 0 0 {name=Nnrs5 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 -30 0 0 {name=l393 lab=rs_m}
C {lab_pin.sym} 3500 0 0 0 {name=l394 lab=clkb}
C {lab_pin.sym} 3540 30 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 3540 0 0 0 {name=l396 lab=vss}
C {sym/pfet.sym} 3520 160 0 0 {name=Nprs6 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 130 0 0 {name=l397 lab=reset_sync}
C {lab_pin.sym} 3500 160 0 0 {name=l398 lab=rs_s2}
C {lab_pin.sym} 3540 190 0 0 {name=l399 lab=vdd}
C {lab_pin.sym} 3540 160 0 0 {name=l400 lab=vdd}
C {sym/pfet.sym} 3520 320 0 0 {name=Nprs5 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 290 0 0 {name=l401 lab=reset_sync}
C {lab_pin.sym} 3500 320 0 0 {name=l402 lab=rstb}
C {lab_pin.sym} 3540 350 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 3540 320 0 0 {name=l404 lab=vdd}
C {sym/nfet.sym} 3520 480 0 0 {name=Nnrs6 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 450 0 0 {name=l405 lab=reset_sync}
C {lab_pin.sym} 3500 480 0 0 {name=l406 lab=clkb}
C {lab_pin.sym} 3540 510 0 0 {name=l407 lab=rs_n}
C {lab_pin.sym} 3540 480 0 0 {name=l408 lab=vss}
C {sym/nfet.sym} 3520 640 0 0 {name=Nnrs7 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 610 0 0 {name=l409 lab=rs_n}
C {lab_pin.sym} 3500 640 0 0 {name=l410 lab=rs_s2}
C {lab_pin.sym} 3540 670 0 0 {name=l411 lab=rs_k}
C {lab_pin.sym} 3540 640 0 0 {name=l412 lab=vss}
C {sym/nfet.sym} 3520 800 0 0 {name=Nnrs8 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 770 0 0 {name=l413 lab=rs_k}
C {lab_pin.sym} 3500 800 0 0 {name=l414 lab=rstb}
C {lab_pin.sym} 3540 830 0 0 {name=l415 lab=vss}
C {lab_pin.sym} 3540 800 0 0 {name=l416 lab=vss}
T {reset buffers: six gates each} 3560 940 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3520 1000 0 0 {name=Nprsb model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 970 0 0 {name=l417 lab=reset_b}
C {lab_pin.sym} 3500 1000 0 0 {name=l418 lab=reset_sync}
C {lab_pin.sym} 3540 1030 0 0 {name=l419 lab=vdd}
C {lab_pin.sym} 3540 1000 0 0 {name=l420 lab=vdd}
C {sym/nfet.sym} 3520 1160 0 0 {name=Nnrsb model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 1130 0 0 {name=l421 lab=reset_b}
C {lab_pin.sym} 3500 1160 0 0 {name=l422 lab=reset_sync}
C {lab_pin.sym} 3540 1190 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 3540 1160 0 0 {name=l424 lab=vss}
C {sym/pfet.sym} 3520 1320 0 0 {name=Nprst model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3540 1290 0 0 {name=l425 lab=reset}
C {lab_pin.sym} 3500 1320 0 0 {name=l426 lab=reset_b}
C {lab_pin.sym} 3540 1350 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 3540 1320 0 0 {name=l428 lab=vdd}
C {sym/nfet.sym} 3840 0 0 0 {name=Nnrst model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 3860 -30 0 0 {name=l429 lab=reset}
C {lab_pin.sym} 3820 0 0 0 {name=l430 lab=reset_b}
C {lab_pin.sym} 3860 30 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 3860 0 0 0 {name=l432 lab=vss}
T {2 fins: PFD clock pin and logic} 3880 140 0 0 0.2 0.2 {}
C {sym/pfet.sym} 3840 200 0 0 {name=Npdiv model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3860 170 0 0 {name=l433 lab=div}
C {lab_pin.sym} 3820 200 0 0 {name=l434 lab=vb}
C {lab_pin.sym} 3860 230 0 0 {name=l435 lab=vdd}
C {lab_pin.sym} 3860 200 0 0 {name=l436 lab=vdd}
C {sym/nfet.sym} 3840 360 0 0 {name=Nndiv model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 3860 330 0 0 {name=l437 lab=div}
C {lab_pin.sym} 3820 360 0 0 {name=l438 lab=vb}
C {lab_pin.sym} 3860 390 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 3860 360 0 0 {name=l440 lab=vss}
T {wire load, every local net} 4200 -20 0 0 0.2 0.2 {}
C {capa.sym} 4160 40 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 10 0 0 {name=l441 lab=clkb}
C {lab_pin.sym} 4160 70 0 0 {name=l442 lab=vss}
C {capa.sym} 4160 200 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 170 0 0 {name=l443 lab=clk}
C {lab_pin.sym} 4160 230 0 0 {name=l444 lab=vss}
C {capa.sym} 4160 360 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 330 0 0 {name=l445 lab=clkdb}
C {lab_pin.sym} 4160 390 0 0 {name=l446 lab=vss}
C {capa.sym} 4160 520 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 490 0 0 {name=l447 lab=c3_a}
C {lab_pin.sym} 4160 550 0 0 {name=l448 lab=vss}
C {capa.sym} 4160 680 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 650 0 0 {name=l449 lab=clk3}
C {lab_pin.sym} 4160 710 0 0 {name=l450 lab=vss}
C {capa.sym} 4160 840 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 810 0 0 {name=l451 lab=q1_s1}
C {lab_pin.sym} 4160 870 0 0 {name=l452 lab=vss}
C {capa.sym} 4160 1000 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 970 0 0 {name=l453 lab=q1_a}
C {lab_pin.sym} 4160 1030 0 0 {name=l454 lab=vss}
C {capa.sym} 4160 1160 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 1130 0 0 {name=l455 lab=q2}
C {lab_pin.sym} 4160 1190 0 0 {name=l456 lab=vss}
C {capa.sym} 4160 1320 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4160 1290 0 0 {name=l457 lab=q1_b}
C {lab_pin.sym} 4160 1350 0 0 {name=l458 lab=vss}
C {capa.sym} 4480 0 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 -30 0 0 {name=l459 lab=q3}
C {lab_pin.sym} 4480 30 0 0 {name=l460 lab=vss}
C {capa.sym} 4480 160 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 130 0 0 {name=l461 lab=q1_s2}
C {lab_pin.sym} 4480 190 0 0 {name=l462 lab=vss}
C {capa.sym} 4480 320 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 290 0 0 {name=l463 lab=q1_m}
C {lab_pin.sym} 4480 350 0 0 {name=l464 lab=vss}
C {capa.sym} 4480 480 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 450 0 0 {name=l465 lab=q1}
C {lab_pin.sym} 4480 510 0 0 {name=l466 lab=vss}
C {capa.sym} 4480 640 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 610 0 0 {name=l467 lab=reset_b}
C {lab_pin.sym} 4480 670 0 0 {name=l468 lab=vss}
C {capa.sym} 4480 800 0 0 {name=Cw15 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 770 0 0 {name=l469 lab=q1_n}
C {lab_pin.sym} 4480 830 0 0 {name=l470 lab=vss}
C {capa.sym} 4480 960 0 0 {name=Cw16 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 930 0 0 {name=l471 lab=q1_k}
C {lab_pin.sym} 4480 990 0 0 {name=l472 lab=vss}
C {capa.sym} 4480 1120 0 0 {name=Cw17 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 1090 0 0 {name=l473 lab=q2b_s1}
C {lab_pin.sym} 4480 1150 0 0 {name=l474 lab=vss}
C {capa.sym} 4480 1280 0 0 {name=Cw18 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4480 1250 0 0 {name=l475 lab=q2b_a}
C {lab_pin.sym} 4480 1310 0 0 {name=l476 lab=vss}
C {capa.sym} 4800 0 0 0 {name=Cw19 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 -30 0 0 {name=l477 lab=q2b_s2}
C {lab_pin.sym} 4800 30 0 0 {name=l478 lab=vss}
C {capa.sym} 4800 160 0 0 {name=Cw20 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 130 0 0 {name=l479 lab=q2b_m}
C {lab_pin.sym} 4800 190 0 0 {name=l480 lab=vss}
C {capa.sym} 4800 320 0 0 {name=Cw21 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 290 0 0 {name=l481 lab=q2b}
C {lab_pin.sym} 4800 350 0 0 {name=l482 lab=vss}
C {capa.sym} 4800 480 0 0 {name=Cw22 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 450 0 0 {name=l483 lab=q2b_n}
C {lab_pin.sym} 4800 510 0 0 {name=l484 lab=vss}
C {capa.sym} 4800 640 0 0 {name=Cw23 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 610 0 0 {name=l485 lab=q2b_k}
C {lab_pin.sym} 4800 670 0 0 {name=l486 lab=vss}
C {capa.sym} 4800 800 0 0 {name=Cw24 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 770 0 0 {name=l487 lab=q3_s1}
C {lab_pin.sym} 4800 830 0 0 {name=l488 lab=vss}
C {capa.sym} 4800 960 0 0 {name=Cw25 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 930 0 0 {name=l489 lab=q3_a}
C {lab_pin.sym} 4800 990 0 0 {name=l490 lab=vss}
C {capa.sym} 4800 1120 0 0 {name=Cw26 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 1090 0 0 {name=l491 lab=q3_b}
C {lab_pin.sym} 4800 1150 0 0 {name=l492 lab=vss}
C {capa.sym} 4800 1280 0 0 {name=Cw27 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4800 1250 0 0 {name=l493 lab=mod5b}
C {lab_pin.sym} 4800 1310 0 0 {name=l494 lab=vss}
C {capa.sym} 5120 0 0 0 {name=Cw28 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 -30 0 0 {name=l495 lab=q3_s2}
C {lab_pin.sym} 5120 30 0 0 {name=l496 lab=vss}
C {capa.sym} 5120 160 0 0 {name=Cw29 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 130 0 0 {name=l497 lab=q3_m}
C {lab_pin.sym} 5120 190 0 0 {name=l498 lab=vss}
C {capa.sym} 5120 320 0 0 {name=Cw30 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 290 0 0 {name=l499 lab=q3_r}
C {lab_pin.sym} 5120 350 0 0 {name=l500 lab=vss}
C {capa.sym} 5120 480 0 0 {name=Cw31 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 450 0 0 {name=l501 lab=reset}
C {lab_pin.sym} 5120 510 0 0 {name=l502 lab=vss}
C {capa.sym} 5120 640 0 0 {name=Cw32 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 610 0 0 {name=l503 lab=q3_n}
C {lab_pin.sym} 5120 670 0 0 {name=l504 lab=vss}
C {capa.sym} 5120 800 0 0 {name=Cw33 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 770 0 0 {name=l505 lab=q2db}
C {lab_pin.sym} 5120 830 0 0 {name=l506 lab=vss}
C {capa.sym} 5120 960 0 0 {name=Cw34 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 930 0 0 {name=l507 lab=qc_a}
C {lab_pin.sym} 5120 990 0 0 {name=l508 lab=vss}
C {capa.sym} 5120 1120 0 0 {name=Cw35 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 1090 0 0 {name=l509 lab=q2c}
C {lab_pin.sym} 5120 1150 0 0 {name=l510 lab=vss}
C {capa.sym} 5120 1280 0 0 {name=Cw36 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5120 1250 0 0 {name=l511 lab=ub_s1}
C {lab_pin.sym} 5120 1310 0 0 {name=l512 lab=vss}
C {capa.sym} 5440 0 0 0 {name=Cw37 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 -30 0 0 {name=l513 lab=ub_a}
C {lab_pin.sym} 5440 30 0 0 {name=l514 lab=vss}
C {capa.sym} 5440 160 0 0 {name=Cw38 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 130 0 0 {name=l515 lab=vb}
C {lab_pin.sym} 5440 190 0 0 {name=l516 lab=vss}
C {capa.sym} 5440 320 0 0 {name=Cw39 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 290 0 0 {name=l517 lab=ub}
C {lab_pin.sym} 5440 350 0 0 {name=l518 lab=vss}
C {capa.sym} 5440 480 0 0 {name=Cw40 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 450 0 0 {name=l519 lab=ub_b}
C {lab_pin.sym} 5440 510 0 0 {name=l520 lab=vss}
C {capa.sym} 5440 640 0 0 {name=Cw41 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 610 0 0 {name=l521 lab=ub_k}
C {lab_pin.sym} 5440 670 0 0 {name=l522 lab=vss}
C {capa.sym} 5440 800 0 0 {name=Cw42 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 770 0 0 {name=l523 lab=ub_s2}
C {lab_pin.sym} 5440 830 0 0 {name=l524 lab=vss}
C {capa.sym} 5440 960 0 0 {name=Cw43 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 930 0 0 {name=l525 lab=ub_m}
C {lab_pin.sym} 5440 990 0 0 {name=l526 lab=vss}
C {capa.sym} 5440 1120 0 0 {name=Cw44 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 1090 0 0 {name=l527 lab=ub_r}
C {lab_pin.sym} 5440 1150 0 0 {name=l528 lab=vss}
C {capa.sym} 5440 1280 0 0 {name=Cw45 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5440 1250 0 0 {name=l529 lab=ub_n}
C {lab_pin.sym} 5440 1310 0 0 {name=l530 lab=vss}
C {capa.sym} 5760 0 0 0 {name=Cw46 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 -30 0 0 {name=l531 lab=v_s1}
C {lab_pin.sym} 5760 30 0 0 {name=l532 lab=vss}
C {capa.sym} 5760 160 0 0 {name=Cw47 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 130 0 0 {name=l533 lab=v_a}
C {lab_pin.sym} 5760 190 0 0 {name=l534 lab=vss}
C {capa.sym} 5760 320 0 0 {name=Cw48 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 290 0 0 {name=l535 lab=v_s2}
C {lab_pin.sym} 5760 350 0 0 {name=l536 lab=vss}
C {capa.sym} 5760 480 0 0 {name=Cw49 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 450 0 0 {name=l537 lab=v_m}
C {lab_pin.sym} 5760 510 0 0 {name=l538 lab=vss}
C {capa.sym} 5760 640 0 0 {name=Cw50 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 610 0 0 {name=l539 lab=v_r}
C {lab_pin.sym} 5760 670 0 0 {name=l540 lab=vss}
C {capa.sym} 5760 800 0 0 {name=Cw51 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 770 0 0 {name=l541 lab=v}
C {lab_pin.sym} 5760 830 0 0 {name=l542 lab=vss}
C {capa.sym} 5760 960 0 0 {name=Cw52 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 930 0 0 {name=l543 lab=v_n}
C {lab_pin.sym} 5760 990 0 0 {name=l544 lab=vss}
C {capa.sym} 5760 1120 0 0 {name=Cw53 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 1090 0 0 {name=l545 lab=m_p}
C {lab_pin.sym} 5760 1150 0 0 {name=l546 lab=vss}
C {capa.sym} 5760 1280 0 0 {name=Cw54 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 5760 1250 0 0 {name=l547 lab=m_n1}
C {lab_pin.sym} 5760 1310 0 0 {name=l548 lab=vss}
C {capa.sym} 6080 0 0 0 {name=Cw55 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 -30 0 0 {name=l549 lab=m_n2}
C {lab_pin.sym} 6080 30 0 0 {name=l550 lab=vss}
C {capa.sym} 6080 160 0 0 {name=Cw56 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 130 0 0 {name=l551 lab=m_n3}
C {lab_pin.sym} 6080 190 0 0 {name=l552 lab=vss}
C {capa.sym} 6080 320 0 0 {name=Cw57 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 290 0 0 {name=l553 lab=rs_s1}
C {lab_pin.sym} 6080 350 0 0 {name=l554 lab=vss}
C {capa.sym} 6080 480 0 0 {name=Cw58 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 450 0 0 {name=l555 lab=rs_a}
C {lab_pin.sym} 6080 510 0 0 {name=l556 lab=vss}
C {capa.sym} 6080 640 0 0 {name=Cw59 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 610 0 0 {name=l557 lab=rs_s2}
C {lab_pin.sym} 6080 670 0 0 {name=l558 lab=vss}
C {capa.sym} 6080 800 0 0 {name=Cw60 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 770 0 0 {name=l559 lab=rs_m}
C {lab_pin.sym} 6080 830 0 0 {name=l560 lab=vss}
C {capa.sym} 6080 960 0 0 {name=Cw61 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 930 0 0 {name=l561 lab=reset_sync}
C {lab_pin.sym} 6080 990 0 0 {name=l562 lab=vss}
C {capa.sym} 6080 1120 0 0 {name=Cw62 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 1090 0 0 {name=l563 lab=rs_n}
C {lab_pin.sym} 6080 1150 0 0 {name=l564 lab=vss}
C {capa.sym} 6080 1280 0 0 {name=Cw63 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6080 1250 0 0 {name=l565 lab=rs_k}
C {lab_pin.sym} 6080 1310 0 0 {name=l566 lab=vss}
C {capa.sym} 6400 0 0 0 {name=Cw64 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 6400 -30 0 0 {name=l567 lab=div}
C {lab_pin.sym} 6400 30 0 0 {name=l568 lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=n0}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=n1}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=n2}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=n3}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=n4}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=rstb}
C {opin.sym} -400 -20 0 0 {name=p10 lab=div}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=en}
C {opin.sym} -400 -220 0 0 {name=p5 lab=pulse}
C {opin.sym} -400 -200 0 0 {name=p6 lab=pulseb}
C {opin.sym} -400 -180 0 0 {name=p7 lab=refb}
T {2 fins: light load on the 100 ohm reference line} -40 -75 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=Npin model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=refn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 260 0 0 0 {name=Nnin model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=refn}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {2 fins: same as the refb driver so both edges match} 480 -75 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 0 0 0 {name=Npr model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=rint}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=refn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 780 0 0 0 {name=Nnr model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=rint}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=refn}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {2 fins: refb drives flip-flop clocks} 1000 -75 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Npb model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=refb}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=refn}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {sym/nfet.sym} 1300 0 0 0 {name=Nnb model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=refb}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=refn}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {1 fin: about 5 ps a stage at tt, 11 for 40 ps} -40 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 220 0 0 {name=Npd1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=dly1}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=rint}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 260 220 0 0 {name=Nnd1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=dly1}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=rint}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 520 220 0 0 {name=Npd2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=dly2}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=dly1}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
C {sym/nfet.sym} 780 220 0 0 {name=Nnd2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=dly2}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=dly1}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 1040 220 0 0 {name=Npd3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=dly3}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=dly2}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
C {sym/nfet.sym} 1300 220 0 0 {name=Nnd3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=dly3}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=dly2}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vss}
C {sym/pfet.sym} 0 440 0 0 {name=Npd4 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=dly4}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=dly3}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 260 440 0 0 {name=Nnd4 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=dly4}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=dly3}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vss}
C {sym/pfet.sym} 520 440 0 0 {name=Npd5 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=dly5}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=dly4}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 780 440 0 0 {name=Nnd5 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=dly5}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=dly4}
C {lab_pin.sym} 800 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vss}
C {sym/pfet.sym} 1040 440 0 0 {name=Npd6 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1060 410 0 0 {name=l65 lab=dly6}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=dly5}
C {lab_pin.sym} 1060 470 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vdd}
C {sym/nfet.sym} 1300 440 0 0 {name=Nnd6 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1320 410 0 0 {name=l69 lab=dly6}
C {lab_pin.sym} 1280 440 0 0 {name=l70 lab=dly5}
C {lab_pin.sym} 1320 470 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vss}
C {sym/pfet.sym} 0 660 0 0 {name=Npd7 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=dly7}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=dly6}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
C {sym/nfet.sym} 260 660 0 0 {name=Nnd7 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=dly7}
C {lab_pin.sym} 240 660 0 0 {name=l78 lab=dly6}
C {lab_pin.sym} 280 690 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vss}
C {sym/pfet.sym} 520 660 0 0 {name=Npd8 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=dly8}
C {lab_pin.sym} 500 660 0 0 {name=l82 lab=dly7}
C {lab_pin.sym} 540 690 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 660 0 0 {name=l84 lab=vdd}
C {sym/nfet.sym} 780 660 0 0 {name=Nnd8 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=dly8}
C {lab_pin.sym} 760 660 0 0 {name=l86 lab=dly7}
C {lab_pin.sym} 800 690 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 800 660 0 0 {name=l88 lab=vss}
C {sym/pfet.sym} 1040 660 0 0 {name=Npd9 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=dly9}
C {lab_pin.sym} 1020 660 0 0 {name=l90 lab=dly8}
C {lab_pin.sym} 1060 690 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1060 660 0 0 {name=l92 lab=vdd}
C {sym/nfet.sym} 1300 660 0 0 {name=Nnd9 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=dly9}
C {lab_pin.sym} 1280 660 0 0 {name=l94 lab=dly8}
C {lab_pin.sym} 1320 690 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=l96 lab=vss}
C {sym/pfet.sym} 0 880 0 0 {name=Npd10 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=dly10}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=dly9}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vdd}
C {sym/nfet.sym} 260 880 0 0 {name=Nnd10 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 280 850 0 0 {name=l101 lab=dly10}
C {lab_pin.sym} 240 880 0 0 {name=l102 lab=dly9}
C {lab_pin.sym} 280 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=vss}
C {sym/pfet.sym} 520 880 0 0 {name=Npd11 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 540 850 0 0 {name=l105 lab=dlyb}
C {lab_pin.sym} 500 880 0 0 {name=l106 lab=dly10}
C {lab_pin.sym} 540 910 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 540 880 0 0 {name=l108 lab=vdd}
C {sym/nfet.sym} 780 880 0 0 {name=Nnd11 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 850 0 0 {name=l109 lab=dlyb}
C {lab_pin.sym} 760 880 0 0 {name=l110 lab=dly10}
C {lab_pin.sym} 800 910 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 800 880 0 0 {name=l112 lab=vss}
T {nand3: rint on top of the stack, it starts the pulse} 1000 805 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 880 0 0 {name=Npg1 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1060 850 0 0 {name=l113 lab=pgate}
C {lab_pin.sym} 1020 880 0 0 {name=l114 lab=rint}
C {lab_pin.sym} 1060 910 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1060 880 0 0 {name=l116 lab=vdd}
C {sym/pfet.sym} 1300 880 0 0 {name=Npg2 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 1320 850 0 0 {name=l117 lab=pgate}
C {lab_pin.sym} 1280 880 0 0 {name=l118 lab=dlyb}
C {lab_pin.sym} 1320 910 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320 880 0 0 {name=l120 lab=vdd}
C {sym/pfet.sym} 0 1100 0 0 {name=Npg3 model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 1070 0 0 {name=l121 lab=pgate}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=en}
C {lab_pin.sym} 20 1130 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vdd}
C {sym/nfet.sym} 260 1100 0 0 {name=Nng1 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 280 1070 0 0 {name=l125 lab=pgate}
C {lab_pin.sym} 240 1100 0 0 {name=l126 lab=rint}
C {lab_pin.sym} 280 1130 0 0 {name=l127 lab=ns1}
C {lab_pin.sym} 280 1100 0 0 {name=l128 lab=vss}
C {sym/nfet.sym} 520 1100 0 0 {name=Nng2 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 540 1070 0 0 {name=l129 lab=ns1}
C {lab_pin.sym} 500 1100 0 0 {name=l130 lab=dlyb}
C {lab_pin.sym} 540 1130 0 0 {name=l131 lab=ns2}
C {lab_pin.sym} 540 1100 0 0 {name=l132 lab=vss}
C {sym/nfet.sym} 780 1100 0 0 {name=Nng3 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 800 1070 0 0 {name=l133 lab=ns2}
C {lab_pin.sym} 760 1100 0 0 {name=l134 lab=en}
C {lab_pin.sym} 800 1130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 800 1100 0 0 {name=l136 lab=vss}
T {always-on pass gate: one inverter delay} 1000 1025 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 1100 0 0 {name=Nnt model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1060 1070 0 0 {name=l137 lab=pgate}
C {lab_pin.sym} 1020 1100 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 1060 1130 0 0 {name=l139 lab=pdel}
C {lab_pin.sym} 1060 1100 0 0 {name=l140 lab=vss}
C {sym/pfet.sym} 1300 1100 0 0 {name=Npt model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1320 1070 0 0 {name=l141 lab=pgate}
C {lab_pin.sym} 1280 1100 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1320 1130 0 0 {name=l143 lab=pdel}
C {lab_pin.sym} 1320 1100 0 0 {name=l144 lab=vdd}
T {24 fins: sampler and gm gates, about 9 fF} -40 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 1320 0 0 {name=Npo model=pmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 20 1290 0 0 {name=l145 lab=pulse}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=pdel}
C {lab_pin.sym} 20 1350 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l148 lab=vdd}
C {sym/nfet.sym} 260 1320 0 0 {name=Nno model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 280 1290 0 0 {name=l149 lab=pulse}
C {lab_pin.sym} 240 1320 0 0 {name=l150 lab=pdel}
C {lab_pin.sym} 280 1350 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 280 1320 0 0 {name=l152 lab=vss}
T {pulseb predriver} 480 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 1320 0 0 {name=Npm model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 540 1290 0 0 {name=l153 lab=pmid}
C {lab_pin.sym} 500 1320 0 0 {name=l154 lab=pgate}
C {lab_pin.sym} 540 1350 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 540 1320 0 0 {name=l156 lab=vdd}
C {sym/nfet.sym} 780 1320 0 0 {name=Nnm model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 800 1290 0 0 {name=l157 lab=pmid}
C {lab_pin.sym} 760 1320 0 0 {name=l158 lab=pgate}
C {lab_pin.sym} 800 1350 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 800 1320 0 0 {name=l160 lab=vss}
T {24 fins: sampler gates, about 7 fF} 1000 1245 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 1320 0 0 {name=Npob model=pmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1060 1290 0 0 {name=l161 lab=pulseb}
C {lab_pin.sym} 1020 1320 0 0 {name=l162 lab=pmid}
C {lab_pin.sym} 1060 1350 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1060 1320 0 0 {name=l164 lab=vdd}
C {sym/nfet.sym} 1300 1320 0 0 {name=Nnob model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1320 1290 0 0 {name=l165 lab=pulseb}
C {lab_pin.sym} 1280 1320 0 0 {name=l166 lab=pmid}
C {lab_pin.sym} 1320 1350 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1320 1320 0 0 {name=l168 lab=vss}
C {capa.sym} 0 1540 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 1510 0 0 {name=l169 lab=refn}
C {lab_pin.sym} 0 1570 0 0 {name=l170 lab=vss}
C {capa.sym} 260 1540 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 1510 0 0 {name=l171 lab=rint}
C {lab_pin.sym} 260 1570 0 0 {name=l172 lab=vss}
C {capa.sym} 520 1540 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l173 lab=refb}
C {lab_pin.sym} 520 1570 0 0 {name=l174 lab=vss}
C {capa.sym} 780 1540 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 1510 0 0 {name=l175 lab=dly1}
C {lab_pin.sym} 780 1570 0 0 {name=l176 lab=vss}
C {capa.sym} 1040 1540 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 1510 0 0 {name=l177 lab=dly2}
C {lab_pin.sym} 1040 1570 0 0 {name=l178 lab=vss}
C {capa.sym} 1300 1540 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 1510 0 0 {name=l179 lab=dly3}
C {lab_pin.sym} 1300 1570 0 0 {name=l180 lab=vss}
C {capa.sym} 0 1760 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l181 lab=dly4}
C {lab_pin.sym} 0 1790 0 0 {name=l182 lab=vss}
C {capa.sym} 260 1760 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 1730 0 0 {name=l183 lab=dly5}
C {lab_pin.sym} 260 1790 0 0 {name=l184 lab=vss}
C {capa.sym} 520 1760 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 1730 0 0 {name=l185 lab=dly6}
C {lab_pin.sym} 520 1790 0 0 {name=l186 lab=vss}
C {capa.sym} 780 1760 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 1730 0 0 {name=l187 lab=dly7}
C {lab_pin.sym} 780 1790 0 0 {name=l188 lab=vss}
C {capa.sym} 1040 1760 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 1730 0 0 {name=l189 lab=dly8}
C {lab_pin.sym} 1040 1790 0 0 {name=l190 lab=vss}
C {capa.sym} 1300 1760 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 1730 0 0 {name=l191 lab=dly9}
C {lab_pin.sym} 1300 1790 0 0 {name=l192 lab=vss}
C {capa.sym} 0 1980 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 1950 0 0 {name=l193 lab=dly10}
C {lab_pin.sym} 0 2010 0 0 {name=l194 lab=vss}
C {capa.sym} 260 1980 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 1950 0 0 {name=l195 lab=dlyb}
C {lab_pin.sym} 260 2010 0 0 {name=l196 lab=vss}
C {capa.sym} 520 1980 0 0 {name=Cw15 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 1950 0 0 {name=l197 lab=pgate}
C {lab_pin.sym} 520 2010 0 0 {name=l198 lab=vss}
C {capa.sym} 780 1980 0 0 {name=Cw16 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 1950 0 0 {name=l199 lab=ns1}
C {lab_pin.sym} 780 2010 0 0 {name=l200 lab=vss}
C {capa.sym} 1040 1980 0 0 {name=Cw17 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 1950 0 0 {name=l201 lab=ns2}
C {lab_pin.sym} 1040 2010 0 0 {name=l202 lab=vss}
C {capa.sym} 1300 1980 0 0 {name=Cw18 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 1950 0 0 {name=l203 lab=pdel}
C {lab_pin.sym} 1300 2010 0 0 {name=l204 lab=vss}
C {capa.sym} 0 2200 0 0 {name=Cw19 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l205 lab=pmid}
C {lab_pin.sym} 0 2230 0 0 {name=l206 lab=vss}
C {capa.sym} 260 2200 0 0 {name=Cw20 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 2170 0 0 {name=l207 lab=pulse}
C {lab_pin.sym} 260 2230 0 0 {name=l208 lab=vss}
C {capa.sym} 520 2200 0 0 {name=Cw21 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 2170 0 0 {name=l209 lab=pulseb}
C {lab_pin.sym} 520 2230 0 0 {name=l210 lab=vss}

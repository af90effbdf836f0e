v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=refb}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ph0}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=ph2}
C {opin.sym} -400 -200 0 0 {name=p6 lab=lead}
C {opin.sym} -400 -180 0 0 {name=p7 lab=quad}
T {two delay-chain stages, 2-fin as the pulser stage's driver: the flip-flops decide 3 to 10 ps before their clock edge} -40 -75 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 0 0 0 {name=Npd1 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=cdly1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=refb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sym/nfet.sym} 260 0 0 0 {name=Nnd1 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=cdly1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=refb}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sym/pfet.sym} 520 0 0 0 {name=Npd2 model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=cdly2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=cdly1}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
C {sym/nfet.sym} 780 0 0 0 {name=Nnd2 model=nmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=cdly2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=cdly1}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {nand3 copy at a third of the pulser's: same effort} 1000 -75 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Npg1 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=cgate}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=cdly2}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
C {sym/pfet.sym} 1300 0 0 0 {name=Npg2 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=cgate}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sym/pfet.sym} 0 220 0 0 {name=Npg3 model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=cgate}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vdd}
C {sym/nfet.sym} 260 220 0 0 {name=Nng1 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=cgate}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=cdly2}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=cs1}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
C {sym/nfet.sym} 520 220 0 0 {name=Nng2 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=cs1}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=cs2}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sym/nfet.sym} 780 220 0 0 {name=Nng3 model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=cs2}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vss}
T {pass gate copy} 1000 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 220 0 0 {name=Nnt model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=cgate}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=cdel}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
C {sym/pfet.sym} 1300 220 0 0 {name=Npt model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=cgate}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=cdel}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
T {3 fins: two flip-flop clocks, the pulse driver's fanout} -40 365 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 440 0 0 {name=Npc model=pmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=clk}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=cdel}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
C {sym/nfet.sym} 260 440 0 0 {name=Nnc model=nmos_lvt nfin=3 l=21n}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=cdel}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vss}
T {skewed 1:8: trips at 0.23 to 0.27 V, the ring mid-swing, not vdd/2} 480 365 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 440 0 0 {name=Npk model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=ph0b}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=ph0}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vdd}
C {sym/nfet.sym} 780 440 0 0 {name=Nnk model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=ph0b}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=ph0}
C {lab_pin.sym} 800 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vss}
C {sym/dffhqn.sym} 1040 440 0 0 {name=Xlead}
C {lab_pin.sym} 960 400 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 960 420 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 960 440 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 960 460 0 0 {name=l68 lab=ph0b}
C {lab_pin.sym} 1120 440 0 0 {name=l69 lab=lead}
C {sym/dffhqn.sym} 1300 440 0 0 {name=Xquad}
C {lab_pin.sym} 1220 400 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1220 420 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 440 0 0 {name=l72 lab=clk}
C {lab_pin.sym} 1220 460 0 0 {name=l73 lab=ph2}
C {lab_pin.sym} 1380 440 0 0 {name=l74 lab=quadn}
T {QN back to sampled polarity} -40 585 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 660 0 0 {name=Npq model=pmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=quad}
C {lab_pin.sym} -20 660 0 0 {name=l76 lab=quadn}
C {lab_pin.sym} 20 690 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l78 lab=vdd}
C {sym/nfet.sym} 260 660 0 0 {name=Nnq model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 280 630 0 0 {name=l79 lab=quad}
C {lab_pin.sym} 240 660 0 0 {name=l80 lab=quadn}
C {lab_pin.sym} 280 690 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l82 lab=vss}
C {capa.sym} 520 660 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 630 0 0 {name=l83 lab=cdly1}
C {lab_pin.sym} 520 690 0 0 {name=l84 lab=vss}
C {capa.sym} 780 660 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 630 0 0 {name=l85 lab=cdly2}
C {lab_pin.sym} 780 690 0 0 {name=l86 lab=vss}
C {capa.sym} 1040 660 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 630 0 0 {name=l87 lab=cgate}
C {lab_pin.sym} 1040 690 0 0 {name=l88 lab=vss}
C {capa.sym} 1300 660 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 630 0 0 {name=l89 lab=cs1}
C {lab_pin.sym} 1300 690 0 0 {name=l90 lab=vss}
C {capa.sym} 0 880 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 850 0 0 {name=l91 lab=cs2}
C {lab_pin.sym} 0 910 0 0 {name=l92 lab=vss}
C {capa.sym} 260 880 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 850 0 0 {name=l93 lab=cdel}
C {lab_pin.sym} 260 910 0 0 {name=l94 lab=vss}
C {capa.sym} 520 880 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 850 0 0 {name=l95 lab=clk}
C {lab_pin.sym} 520 910 0 0 {name=l96 lab=vss}
C {capa.sym} 780 880 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 850 0 0 {name=l97 lab=ph0b}
C {lab_pin.sym} 780 910 0 0 {name=l98 lab=vss}
C {capa.sym} 1040 880 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l99 lab=quadn}
C {lab_pin.sym} 1040 910 0 0 {name=l100 lab=vss}
C {capa.sym} 1300 880 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l101 lab=lead}
C {lab_pin.sym} 1300 910 0 0 {name=l102 lab=vss}
C {capa.sym} 0 1100 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l103 lab=quad}
C {lab_pin.sym} 0 1130 0 0 {name=l104 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=vsp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=vsn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=pulse}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=gm0}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=gm1}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=gm2}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=ibias}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=en}
C {opin.sym} -400 -100 0 0 {name=p11 lab=iout}
T {input diode, one 6 uA unit; 2x length against DIBL in the legs} -40 -75 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 0 0 0 {name=Nbias model=nmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {binary legs 1:2:4} 220 -75 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 0 0 0 {name=Nleg0 model=nmos_lvt nfin=4 l=42n}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=leg0}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 520 0 0 0 {name=Nleg1 model=nmos_lvt nfin=8 l=42n}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=leg1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 780 0 0 0 {name=Nleg2 model=nmos_lvt nfin=16 l=42n}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=leg2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {code switches: leg headroom at ss} 1000 -75 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 0 0 0 {name=Ncode0 model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=code}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=gm0}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=leg0}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 1300 0 0 0 {name=Ncode1 model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=code}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=gm1}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=leg1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sym/nfet.sym} 0 220 0 0 {name=Ncode2 model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=code}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=gm2}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=leg2}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {16 fins: under 30 mV at 42 uA} 220 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 220 0 0 {name=Nen model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 240 220 0 0 {name=l30 lab=en}
C {lab_pin.sym} 280 250 0 0 {name=l31 lab=code}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vss}
T {en low: tail gate to vdd} 480 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 220 0 0 {name=Npull model=pmos_lvt nfin=2 l=21n}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 500 220 0 0 {name=l34 lab=en}
C {lab_pin.sym} 540 250 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vdd}
T {24 fins, 2x length, 1:1 with the tail: low Vsg leaves the legs headroom} 740 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 780 220 0 0 {name=Nref model=pmos_lvt nfin=24 l=42n}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 760 220 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 800 250 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
T {tail 1 to 7 units, never switched: its node holds its charge} 1000 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 220 0 0 {name=Ntail model=pmos_lvt nfin=24 l=42n}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1020 220 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1060 250 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vdd}
T {16 fins: the on side runs in triode at 42 uA} 1260 145 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 220 0 0 {name=Ninp model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1320 190 0 0 {name=l45 lab=drainp}
C {lab_pin.sym} 1280 220 0 0 {name=l46 lab=vsp}
C {lab_pin.sym} 1320 250 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 1320 220 0 0 {name=l48 lab=vdd}
C {sym/pfet.sym} 0 440 0 0 {name=Ninn model=pmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=drainn}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=vsn}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vdd}
T {local pulse inverter} 220 365 0 0 0.2 0.2 {}
C {sym/pfet.sym} 260 440 0 0 {name=Npinv model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 280 410 0 0 {name=l53 lab=pulsel}
C {lab_pin.sym} 240 440 0 0 {name=l54 lab=pulse}
C {lab_pin.sym} 280 470 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 280 440 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 520 440 0 0 {name=Nninv model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 540 410 0 0 {name=l57 lab=pulsel}
C {lab_pin.sym} 500 440 0 0 {name=l58 lab=pulse}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l60 lab=vss}
T {16 fins: steer to the mirrors while pulse is high, 0.3 V of gate drive at ss} 740 365 0 0 0.2 0.2 {}
C {sym/nfet.sym} 780 440 0 0 {name=Nonp model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 800 410 0 0 {name=l61 lab=drainp}
C {lab_pin.sym} 760 440 0 0 {name=l62 lab=pulse}
C {lab_pin.sym} 800 470 0 0 {name=l63 lab=dp}
C {lab_pin.sym} 800 440 0 0 {name=l64 lab=vss}
C {sym/nfet.sym} 1040 440 0 0 {name=Nonn model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1060 410 0 0 {name=l65 lab=drainn}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=pulse}
C {lab_pin.sym} 1060 470 0 0 {name=l67 lab=dn}
C {lab_pin.sym} 1060 440 0 0 {name=l68 lab=vss}
T {steer to the dump otherwise} 1260 365 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1300 440 0 0 {name=Noffp model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1320 410 0 0 {name=l69 lab=drainp}
C {lab_pin.sym} 1280 440 0 0 {name=l70 lab=pulsel}
C {lab_pin.sym} 1320 470 0 0 {name=l71 lab=dump}
C {lab_pin.sym} 1320 440 0 0 {name=l72 lab=vss}
C {sym/nfet.sym} 0 660 0 0 {name=Noffn model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=drainn}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=pulsel}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=dump}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vss}
T {dump diode at the mirror voltage: steering never shorts a mirror} 220 585 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 660 0 0 {name=Ndump model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 280 630 0 0 {name=l77 lab=dump}
C {lab_pin.sym} 240 660 0 0 {name=l78 lab=dump}
C {lab_pin.sym} 280 690 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l80 lab=vss}
T {16 fins: low overdrive leaves the pair and switch headroom} 480 585 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 660 0 0 {name=Ndiop model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 540 630 0 0 {name=l81 lab=dp}
C {lab_pin.sym} 500 660 0 0 {name=l82 lab=dp}
C {lab_pin.sym} 540 690 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=l84 lab=vss}
C {sym/nfet.sym} 780 660 0 0 {name=Ndion model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 800 630 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 760 660 0 0 {name=l86 lab=dn}
C {lab_pin.sym} 800 690 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 800 660 0 0 {name=l88 lab=vss}
C {sym/nfet.sym} 1040 660 0 0 {name=Nturn model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 1060 630 0 0 {name=l89 lab=pm}
C {lab_pin.sym} 1020 660 0 0 {name=l90 lab=dn}
C {lab_pin.sym} 1060 690 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l92 lab=vss}
T {16 fins for 0.45 V compliance at ss, 2x length halves the leakage at 125 C} 1260 585 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1300 660 0 0 {name=Ndiom model=pmos_lvt nfin=16 l=42n}
C {lab_pin.sym} 1320 630 0 0 {name=l93 lab=pm}
C {lab_pin.sym} 1280 660 0 0 {name=l94 lab=pm}
C {lab_pin.sym} 1320 690 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 660 0 0 {name=l96 lab=vdd}
T {sources when vsp > vsn} -40 805 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 880 0 0 {name=Nsrc model=pmos_lvt nfin=16 l=42n}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=iout}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=pm}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vdd}
T {sinks when vsp < vsn} 220 805 0 0 0.2 0.2 {}
C {sym/nfet.sym} 260 880 0 0 {name=Nsnk model=nmos_lvt nfin=16 l=21n}
C {lab_pin.sym} 280 850 0 0 {name=l101 lab=iout}
C {lab_pin.sym} 240 880 0 0 {name=l102 lab=dp}
C {lab_pin.sym} 280 910 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l104 lab=vss}
C {capa.sym} 520 880 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 850 0 0 {name=l105 lab=leg0}
C {lab_pin.sym} 520 910 0 0 {name=l106 lab=vss}
C {capa.sym} 780 880 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 850 0 0 {name=l107 lab=leg1}
C {lab_pin.sym} 780 910 0 0 {name=l108 lab=vss}
C {capa.sym} 1040 880 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l109 lab=leg2}
C {lab_pin.sym} 1040 910 0 0 {name=l110 lab=vss}
C {capa.sym} 1300 880 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l111 lab=code}
C {lab_pin.sym} 1300 910 0 0 {name=l112 lab=vss}
C {capa.sym} 0 1100 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l113 lab=pbias}
C {lab_pin.sym} 0 1130 0 0 {name=l114 lab=vss}
C {capa.sym} 260 1100 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 1070 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 260 1130 0 0 {name=l116 lab=vss}
C {capa.sym} 520 1100 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 1070 0 0 {name=l117 lab=drainp}
C {lab_pin.sym} 520 1130 0 0 {name=l118 lab=vss}
C {capa.sym} 780 1100 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 1070 0 0 {name=l119 lab=drainn}
C {lab_pin.sym} 780 1130 0 0 {name=l120 lab=vss}
C {capa.sym} 1040 1100 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 1070 0 0 {name=l121 lab=pulsel}
C {lab_pin.sym} 1040 1130 0 0 {name=l122 lab=vss}
C {capa.sym} 1300 1100 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 1070 0 0 {name=l123 lab=dump}
C {lab_pin.sym} 1300 1130 0 0 {name=l124 lab=vss}
C {capa.sym} 0 1320 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 1290 0 0 {name=l125 lab=dp}
C {lab_pin.sym} 0 1350 0 0 {name=l126 lab=vss}
C {capa.sym} 260 1320 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 1290 0 0 {name=l127 lab=dn}
C {lab_pin.sym} 260 1350 0 0 {name=l128 lab=vss}
C {capa.sym} 520 1320 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 1290 0 0 {name=l129 lab=pm}
C {lab_pin.sym} 520 1350 0 0 {name=l130 lab=vss}
C {capa.sym} 780 1320 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 1290 0 0 {name=l131 lab=iout}
C {lab_pin.sym} 780 1350 0 0 {name=l132 lab=vss}

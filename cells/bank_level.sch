v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bank_level: the band bank's hold level and the lines that carry it to the off nodes} -900 -900 0 0 0.3 0.3 {}
C {iopin.sym} -900 -820 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -800 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -780 0 0 {name=p3 lab=run}
C {ipin.sym} -900 -760 0 0 {name=p4 lab=band0}
C {ipin.sym} -900 -740 0 0 {name=p5 lab=band1}
C {ipin.sym} -900 -720 0 0 {name=p6 lab=band2}
C {ipin.sym} -900 -700 0 0 {name=p7 lab=band3}
C {ipin.sym} -900 -680 0 0 {name=p8 lab=band4}
T {vbank sits at 0.47 vdd, near the ring nodes' mean, so an off plate never swings below vss} -900 -620 0 0 0.2 0.2 {}
T {and the off switch stays off. The 4 k divider (20 ps per fF of plate) runs with the ring,} -900 -600 0 0 0.2 0.2 {}
T {the 20 k one alone holds the level against leakage in standby. Both have the same ratio,} -900 -580 0 0 0.2 0.2 {}
T {resistors and switch fins scaled by 5, so the level does not step at wake.} -900 -560 0 0 0.2 0.2 {}
C {sym/pfet.sym} -800 -460 2 1 {name=Nweak_p model=pmos_lvt nfin=12 l=21n m=1}
N -780 -520 -780 -490 {lab=vdd}
C {lab_pin.sym} -780 -520 0 1 {name=l1 lab=vdd}
N -850 -460 -820 -460 {lab=vss}
C {lab_pin.sym} -850 -460 0 0 {name=l2 lab=vss}
N -780 -460 -750 -460 {lab=vdd}
C {lab_pin.sym} -750 -460 0 1 {name=l3 lab=vdd}
C {res.sym} -780 -370 0 0 {name=Rweak_top value=\{10.6k*rscale\} m=1}
N -780 -430 -780 -400 {}
C {res.sym} -780 -280 0 0 {name=Rweak_bot value=\{9.4k*rscale\} m=1}
N -780 -340 -780 -310 {lab=vbank}
C {sym/nfet.sym} -800 -190 0 0 {name=Nweak_n model=nmos_lvt nfin=9 l=21n m=1}
N -780 -250 -780 -220 {}
N -850 -190 -820 -190 {lab=vdd}
C {lab_pin.sym} -850 -190 0 0 {name=l4 lab=vdd}
N -780 -190 -750 -190 {lab=vss}
C {lab_pin.sym} -750 -190 0 1 {name=l5 lab=vss}
N -780 -160 -780 -130 {lab=vss}
C {lab_pin.sym} -780 -130 0 1 {name=l6 lab=vss}
C {capa.sym} -740 -400 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -740 -370 0 1 {name=l7 lab=vss}
N -780 -430 -740 -430 {}
C {capa.sym} -740 -190 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -740 -160 0 1 {name=l8 lab=vss}
N -780 -220 -740 -220 {}
C {sym/pfet.sym} -600 -460 2 1 {name=Nstiff_p model=pmos_lvt nfin=60 l=21n m=1}
N -580 -520 -580 -490 {lab=vdd}
C {lab_pin.sym} -580 -520 0 1 {name=l9 lab=vdd}
N -650 -460 -620 -460 {lab=runb}
C {lab_pin.sym} -650 -460 0 0 {name=l10 lab=runb}
N -580 -460 -550 -460 {lab=vdd}
C {lab_pin.sym} -550 -460 0 1 {name=l11 lab=vdd}
C {res.sym} -580 -370 0 0 {name=Rstiff_top value=\{2.12k*rscale\} m=1}
N -580 -430 -580 -400 {}
C {res.sym} -580 -280 0 0 {name=Rstiff_bot value=\{1.88k*rscale\} m=1}
N -580 -340 -580 -310 {lab=vbank}
C {sym/nfet.sym} -600 -190 0 0 {name=Nstiff_n model=nmos_lvt nfin=45 l=21n m=1}
N -580 -250 -580 -220 {}
N -650 -190 -620 -190 {lab=run}
C {lab_pin.sym} -650 -190 0 0 {name=l12 lab=run}
N -580 -190 -550 -190 {lab=vss}
C {lab_pin.sym} -550 -190 0 1 {name=l13 lab=vss}
N -580 -160 -580 -130 {lab=vss}
C {lab_pin.sym} -580 -130 0 1 {name=l14 lab=vss}
C {capa.sym} -540 -400 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -540 -370 0 1 {name=l15 lab=vss}
N -580 -430 -540 -430 {}
C {capa.sym} -540 -190 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -540 -160 0 1 {name=l16 lab=vss}
N -580 -220 -540 -220 {}
N -780 -340 -400 -340 {lab=vbank}
C {lab_pin.sym} -400 -340 0 1 {name=l17 lab=vbank}
C {capa.sym} -450 -310 0 0 {name=Cbank value=\{50f*cscale\} m=1}
C {lab_pin.sym} -450 -280 0 1 {name=l18 lab=vss}
C {capa.sym} -500 -310 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -500 -280 0 1 {name=l19 lab=vss}
C {sym/pfet.sym} -800 100 2 1 {name=Nrun_p model=pmos_lvt nfin=1 l=21n m=1}
N -780 40 -780 70 {lab=vdd}
C {lab_pin.sym} -780 40 0 1 {name=l20 lab=vdd}
N -780 100 -750 100 {lab=vdd}
C {lab_pin.sym} -750 100 0 1 {name=l21 lab=vdd}
C {sym/nfet.sym} -800 200 0 0 {name=Nrun_n model=nmos_lvt nfin=1 l=21n m=1}
N -780 130 -780 170 {lab=runb}
N -780 200 -750 200 {lab=vss}
C {lab_pin.sym} -750 200 0 1 {name=l22 lab=vss}
N -780 230 -780 260 {lab=vss}
C {lab_pin.sym} -780 260 0 1 {name=l23 lab=vss}
N -820 100 -820 200 {lab=run}
N -850 150 -820 150 {lab=run}
C {lab_pin.sym} -850 150 0 0 {name=l24 lab=run}
N -780 150 -700 150 {lab=runb}
C {lab_pin.sym} -700 150 0 1 {name=l25 lab=runb}
C {capa.sym} -740 180 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -740 210 0 1 {name=l26 lab=vss}
C {sym/pfet.sym} -200 -460 2 1 {name=Ninv0_p model=pmos_lvt nfin=1 l=21n m=1}
N -180 -520 -180 -490 {lab=vdd}
C {lab_pin.sym} -180 -520 0 1 {name=l27 lab=vdd}
N -180 -460 -150 -460 {lab=vdd}
C {lab_pin.sym} -150 -460 0 1 {name=l28 lab=vdd}
C {sym/nfet.sym} -200 -360 0 0 {name=Ninv0_n model=nmos_lvt nfin=1 l=21n m=1}
N -180 -430 -180 -390 {lab=bandb0}
N -180 -360 -150 -360 {lab=vss}
C {lab_pin.sym} -150 -360 0 1 {name=l29 lab=vss}
N -180 -330 -180 -300 {lab=vss}
C {lab_pin.sym} -180 -300 0 1 {name=l30 lab=vss}
N -220 -460 -220 -360 {lab=band0}
N -250 -410 -220 -410 {lab=band0}
C {lab_pin.sym} -250 -410 0 0 {name=l31 lab=band0}
N -180 -410 -120 -410 {lab=bandb0}
C {lab_pin.sym} -120 -410 0 1 {name=l32 lab=bandb0}
C {capa.sym} -150 -380 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -150 -350 0 1 {name=l33 lab=vss}
C {sym/pfet.sym} 0 -460 2 1 {name=Ninv1_p model=pmos_lvt nfin=1 l=21n m=1}
N 20 -520 20 -490 {lab=vdd}
C {lab_pin.sym} 20 -520 0 1 {name=l34 lab=vdd}
N 20 -460 50 -460 {lab=vdd}
C {lab_pin.sym} 50 -460 0 1 {name=l35 lab=vdd}
C {sym/nfet.sym} 0 -360 0 0 {name=Ninv1_n model=nmos_lvt nfin=1 l=21n m=1}
N 20 -430 20 -390 {lab=bandb1}
N 20 -360 50 -360 {lab=vss}
C {lab_pin.sym} 50 -360 0 1 {name=l36 lab=vss}
N 20 -330 20 -300 {lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l37 lab=vss}
N -20 -460 -20 -360 {lab=band1}
N -50 -410 -20 -410 {lab=band1}
C {lab_pin.sym} -50 -410 0 0 {name=l38 lab=band1}
N 20 -410 80 -410 {lab=bandb1}
C {lab_pin.sym} 80 -410 0 1 {name=l39 lab=bandb1}
C {capa.sym} 50 -380 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 50 -350 0 1 {name=l40 lab=vss}
C {sym/pfet.sym} 200 -460 2 1 {name=Ninv2_p model=pmos_lvt nfin=1 l=21n m=1}
N 220 -520 220 -490 {lab=vdd}
C {lab_pin.sym} 220 -520 0 1 {name=l41 lab=vdd}
N 220 -460 250 -460 {lab=vdd}
C {lab_pin.sym} 250 -460 0 1 {name=l42 lab=vdd}
C {sym/nfet.sym} 200 -360 0 0 {name=Ninv2_n model=nmos_lvt nfin=1 l=21n m=1}
N 220 -430 220 -390 {lab=bandb2}
N 220 -360 250 -360 {lab=vss}
C {lab_pin.sym} 250 -360 0 1 {name=l43 lab=vss}
N 220 -330 220 -300 {lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l44 lab=vss}
N 180 -460 180 -360 {lab=band2}
N 150 -410 180 -410 {lab=band2}
C {lab_pin.sym} 150 -410 0 0 {name=l45 lab=band2}
N 220 -410 280 -410 {lab=bandb2}
C {lab_pin.sym} 280 -410 0 1 {name=l46 lab=bandb2}
C {capa.sym} 250 -380 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 250 -350 0 1 {name=l47 lab=vss}
C {sym/pfet.sym} 400 -460 2 1 {name=Ninv3_p model=pmos_lvt nfin=1 l=21n m=1}
N 420 -520 420 -490 {lab=vdd}
C {lab_pin.sym} 420 -520 0 1 {name=l48 lab=vdd}
N 420 -460 450 -460 {lab=vdd}
C {lab_pin.sym} 450 -460 0 1 {name=l49 lab=vdd}
C {sym/nfet.sym} 400 -360 0 0 {name=Ninv3_n model=nmos_lvt nfin=1 l=21n m=1}
N 420 -430 420 -390 {lab=bandb3}
N 420 -360 450 -360 {lab=vss}
C {lab_pin.sym} 450 -360 0 1 {name=l50 lab=vss}
N 420 -330 420 -300 {lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l51 lab=vss}
N 380 -460 380 -360 {lab=band3}
N 350 -410 380 -410 {lab=band3}
C {lab_pin.sym} 350 -410 0 0 {name=l52 lab=band3}
N 420 -410 480 -410 {lab=bandb3}
C {lab_pin.sym} 480 -410 0 1 {name=l53 lab=bandb3}
C {capa.sym} 450 -380 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 450 -350 0 1 {name=l54 lab=vss}
C {sym/pfet.sym} 600 -460 2 1 {name=Ninv4_p model=pmos_lvt nfin=1 l=21n m=1}
N 620 -520 620 -490 {lab=vdd}
C {lab_pin.sym} 620 -520 0 1 {name=l55 lab=vdd}
N 620 -460 650 -460 {lab=vdd}
C {lab_pin.sym} 650 -460 0 1 {name=l56 lab=vdd}
C {sym/nfet.sym} 600 -360 0 0 {name=Ninv4_n model=nmos_lvt nfin=1 l=21n m=1}
N 620 -430 620 -390 {lab=bandb4}
N 620 -360 650 -360 {lab=vss}
C {lab_pin.sym} 650 -360 0 1 {name=l57 lab=vss}
N 620 -330 620 -300 {lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l58 lab=vss}
N 580 -460 580 -360 {lab=band4}
N 550 -410 580 -410 {lab=band4}
C {lab_pin.sym} 550 -410 0 0 {name=l59 lab=band4}
N 620 -410 680 -410 {lab=bandb4}
C {lab_pin.sym} 680 -410 0 1 {name=l60 lab=bandb4}
C {capa.sym} 650 -380 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 650 -350 0 1 {name=l61 lab=vss}
T {band complements at vdd, so each pass device sees 0.4 V of gate drive} -200 -560 0 0 0.2 0.2 {}
T {each line sits at vbank while any of its bits is clear (its node then floats behind an off switch)} -200 -160 0 0 0.2 0.2 {}
T {and at vss when all are set (its node is then held at vss by the switches)} -200 -140 0 0 0.2 0.2 {}
T {level0} -220 -120 0 0 0.2 0.2 {}
C {sym/nfet.sym} -200 0 0 0 {name=Np_level0_0 model=nmos_lvt nfin=2 l=21n m=1}
N -250 0 -220 0 {lab=bandb0}
C {lab_pin.sym} -250 0 0 0 {name=l62 lab=bandb0}
N -180 0 -160 0 {lab=vss}
C {lab_pin.sym} -160 0 0 1 {name=l63 lab=vss}
N -180 -60 -180 -30 {lab=vbank}
N -180 -60 -180 -60 {lab=vbank}
C {lab_pin.sym} -180 -60 0 0 {name=l64 lab=vbank}
N -180 30 -180 60 {lab=level0}
N -180 60 -100 60 {lab=level0}
C {opin.sym} -100 60 0 0 {name=p9 lab=level0}
C {capa.sym} -140 90 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -140 120 0 1 {name=l65 lab=vss}
C {sym/nfet.sym} -200 120 0 0 {name=Nn_level0_0 model=nmos_lvt nfin=1 l=21n m=1}
N -180 60 -180 90 {}
N -250 120 -220 120 {lab=band0}
C {lab_pin.sym} -250 120 0 0 {name=l66 lab=band0}
N -180 120 -160 120 {lab=vss}
C {lab_pin.sym} -160 120 0 1 {name=l67 lab=vss}
N -180 150 -180 170 {lab=vss}
C {lab_pin.sym} -180 170 0 1 {name=l68 lab=vss}
T {level1} 120 -120 0 0 0.2 0.2 {}
C {sym/nfet.sym} 140 0 0 0 {name=Np_level1_0 model=nmos_lvt nfin=4 l=21n m=1}
N 90 0 120 0 {lab=bandb1}
C {lab_pin.sym} 90 0 0 0 {name=l69 lab=bandb1}
N 160 0 180 0 {lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l70 lab=vss}
N 160 -60 160 -30 {lab=vbank}
N 160 -60 160 -60 {lab=vbank}
C {lab_pin.sym} 160 -60 0 0 {name=l71 lab=vbank}
N 160 30 160 60 {lab=level1}
N 160 60 240 60 {lab=level1}
C {opin.sym} 240 60 0 0 {name=p10 lab=level1}
C {capa.sym} 200 90 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 120 0 1 {name=l72 lab=vss}
C {sym/nfet.sym} 140 120 0 0 {name=Nn_level1_0 model=nmos_lvt nfin=1 l=21n m=1}
N 160 60 160 90 {}
N 90 120 120 120 {lab=band1}
C {lab_pin.sym} 90 120 0 0 {name=l73 lab=band1}
N 160 120 180 120 {lab=vss}
C {lab_pin.sym} 180 120 0 1 {name=l74 lab=vss}
N 160 150 160 170 {lab=vss}
C {lab_pin.sym} 160 170 0 1 {name=l75 lab=vss}
T {level2} 460 -120 0 0 0.2 0.2 {}
C {sym/nfet.sym} 480 0 0 0 {name=Np_level2_0 model=nmos_lvt nfin=6 l=21n m=1}
N 430 0 460 0 {lab=bandb2}
C {lab_pin.sym} 430 0 0 0 {name=l76 lab=bandb2}
N 500 0 520 0 {lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l77 lab=vss}
N 500 -60 500 -30 {lab=vbank}
N 500 -60 500 -60 {lab=vbank}
C {lab_pin.sym} 500 -60 0 0 {name=l78 lab=vbank}
N 500 30 500 60 {lab=level2}
N 500 60 580 60 {lab=level2}
C {opin.sym} 580 60 0 0 {name=p11 lab=level2}
C {capa.sym} 540 90 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 540 120 0 1 {name=l79 lab=vss}
C {sym/nfet.sym} 480 120 0 0 {name=Nn_level2_0 model=nmos_lvt nfin=1 l=21n m=1}
N 500 60 500 90 {}
N 430 120 460 120 {lab=band2}
C {lab_pin.sym} 430 120 0 0 {name=l80 lab=band2}
N 500 120 520 120 {lab=vss}
C {lab_pin.sym} 520 120 0 1 {name=l81 lab=vss}
N 500 150 500 170 {lab=vss}
C {lab_pin.sym} 500 170 0 1 {name=l82 lab=vss}
T {level3} 800 -120 0 0 0.2 0.2 {}
C {sym/nfet.sym} 820 0 0 0 {name=Np_level3_0 model=nmos_lvt nfin=12 l=21n m=1}
N 770 0 800 0 {lab=bandb3}
C {lab_pin.sym} 770 0 0 0 {name=l83 lab=bandb3}
N 840 0 860 0 {lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l84 lab=vss}
N 840 -60 840 -30 {lab=vbank}
N 840 -60 840 -60 {lab=vbank}
C {lab_pin.sym} 840 -60 0 0 {name=l85 lab=vbank}
N 840 30 840 60 {lab=level3}
N 840 60 920 60 {lab=level3}
C {opin.sym} 920 60 0 0 {name=p12 lab=level3}
C {capa.sym} 880 90 0 0 {name=Cw15 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 880 120 0 1 {name=l86 lab=vss}
C {sym/nfet.sym} 820 120 0 0 {name=Nn_level3_0 model=nmos_lvt nfin=1 l=21n m=1}
N 840 60 840 90 {}
N 770 120 800 120 {lab=band3}
C {lab_pin.sym} 770 120 0 0 {name=l87 lab=band3}
N 840 120 860 120 {lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l88 lab=vss}
N 840 150 840 170 {lab=vss}
C {lab_pin.sym} 840 170 0 1 {name=l89 lab=vss}
T {level4} 1140 -120 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1160 0 0 0 {name=Np_level4_0 model=nmos_lvt nfin=48 l=21n m=1}
N 1110 0 1140 0 {lab=bandb4}
C {lab_pin.sym} 1110 0 0 0 {name=l90 lab=bandb4}
N 1180 0 1200 0 {lab=vss}
C {lab_pin.sym} 1200 0 0 1 {name=l91 lab=vss}
N 1180 -60 1180 -30 {lab=vbank}
N 1180 -60 1180 -60 {lab=vbank}
C {lab_pin.sym} 1180 -60 0 0 {name=l92 lab=vbank}
N 1180 30 1180 60 {lab=level4}
N 1180 60 1260 60 {lab=level4}
C {opin.sym} 1260 60 0 0 {name=p13 lab=level4}
C {capa.sym} 1220 90 0 0 {name=Cw16 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1220 120 0 1 {name=l93 lab=vss}
C {sym/nfet.sym} 1160 120 0 0 {name=Nn_level4_0 model=nmos_lvt nfin=1 l=21n m=1}
N 1180 60 1180 90 {}
N 1110 120 1140 120 {lab=band4}
C {lab_pin.sym} 1110 120 0 0 {name=l94 lab=band4}
N 1180 120 1200 120 {lab=vss}
C {lab_pin.sym} 1200 120 0 1 {name=l95 lab=vss}
N 1180 150 1180 170 {lab=vss}
C {lab_pin.sym} 1180 170 0 1 {name=l96 lab=vss}
T {level34} -220 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} -200 520 0 0 {name=Np_level34_0 model=nmos_lvt nfin=28 l=21n m=1}
N -250 520 -220 520 {lab=bandb3}
C {lab_pin.sym} -250 520 0 0 {name=l97 lab=bandb3}
N -180 520 -160 520 {lab=vss}
C {lab_pin.sym} -160 520 0 1 {name=l98 lab=vss}
N -180 460 -180 490 {lab=vbank}
C {sym/nfet.sym} -100 520 0 0 {name=Np_level34_1 model=nmos_lvt nfin=28 l=21n m=1}
N -150 520 -120 520 {lab=bandb4}
C {lab_pin.sym} -150 520 0 0 {name=l99 lab=bandb4}
N -80 520 -60 520 {lab=vss}
C {lab_pin.sym} -60 520 0 1 {name=l100 lab=vss}
N -80 460 -80 490 {lab=vbank}
N -180 460 -80 460 {lab=vbank}
C {lab_pin.sym} -180 460 0 0 {name=l101 lab=vbank}
N -180 580 -80 580 {lab=level34}
N -180 550 -180 580 {lab=level34}
N -80 550 -80 580 {lab=level34}
N -80 580 0 580 {lab=level34}
C {opin.sym} 0 580 0 0 {name=p14 lab=level34}
C {capa.sym} -40 610 0 0 {name=Cw17 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -40 640 0 1 {name=l102 lab=vss}
C {sym/nfet.sym} -200 640 0 0 {name=Nn_level34_0 model=nmos_lvt nfin=1 l=21n m=1}
N -180 580 -180 610 {}
N -250 640 -220 640 {lab=band3}
C {lab_pin.sym} -250 640 0 0 {name=l103 lab=band3}
N -180 640 -160 640 {lab=vss}
C {lab_pin.sym} -160 640 0 1 {name=l104 lab=vss}
C {sym/nfet.sym} -200 730 0 0 {name=Nn_level34_1 model=nmos_lvt nfin=1 l=21n m=1}
N -180 670 -180 700 {}
N -180 700 -140 700 {}
C {capa.sym} -140 730 0 0 {name=Cw18 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -140 760 0 1 {name=l105 lab=vss}
N -250 730 -220 730 {lab=band4}
C {lab_pin.sym} -250 730 0 0 {name=l106 lab=band4}
N -180 730 -160 730 {lab=vss}
C {lab_pin.sym} -160 730 0 1 {name=l107 lab=vss}
N -180 760 -180 780 {lab=vss}
C {lab_pin.sym} -180 780 0 1 {name=l108 lab=vss}
T {level3_0} 120 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 140 520 0 0 {name=Np_level3_0_0 model=nmos_lvt nfin=2 l=21n m=1}
N 90 520 120 520 {lab=bandb0}
C {lab_pin.sym} 90 520 0 0 {name=l109 lab=bandb0}
N 160 520 180 520 {lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l110 lab=vss}
N 160 460 160 490 {lab=vbank}
C {sym/nfet.sym} 240 520 0 0 {name=Np_level3_0_1 model=nmos_lvt nfin=2 l=21n m=1}
N 190 520 220 520 {lab=bandb3}
C {lab_pin.sym} 190 520 0 0 {name=l111 lab=bandb3}
N 260 520 280 520 {lab=vss}
C {lab_pin.sym} 280 520 0 1 {name=l112 lab=vss}
N 260 460 260 490 {lab=vbank}
N 160 460 260 460 {lab=vbank}
C {lab_pin.sym} 160 460 0 0 {name=l113 lab=vbank}
N 160 580 260 580 {lab=level3_0}
N 160 550 160 580 {lab=level3_0}
N 260 550 260 580 {lab=level3_0}
N 260 580 340 580 {lab=level3_0}
C {opin.sym} 340 580 0 0 {name=p15 lab=level3_0}
C {capa.sym} 300 610 0 0 {name=Cw19 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 300 640 0 1 {name=l114 lab=vss}
C {sym/nfet.sym} 140 640 0 0 {name=Nn_level3_0_0 model=nmos_lvt nfin=1 l=21n m=1}
N 160 580 160 610 {}
N 90 640 120 640 {lab=band0}
C {lab_pin.sym} 90 640 0 0 {name=l115 lab=band0}
N 160 640 180 640 {lab=vss}
C {lab_pin.sym} 180 640 0 1 {name=l116 lab=vss}
C {sym/nfet.sym} 140 730 0 0 {name=Nn_level3_0_1 model=nmos_lvt nfin=1 l=21n m=1}
N 160 670 160 700 {}
N 160 700 200 700 {}
C {capa.sym} 200 730 0 0 {name=Cw20 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 760 0 1 {name=l117 lab=vss}
N 90 730 120 730 {lab=band3}
C {lab_pin.sym} 90 730 0 0 {name=l118 lab=band3}
N 160 730 180 730 {lab=vss}
C {lab_pin.sym} 180 730 0 1 {name=l119 lab=vss}
N 160 760 160 780 {lab=vss}
C {lab_pin.sym} 160 780 0 1 {name=l120 lab=vss}
T {level3_1} 460 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 480 520 0 0 {name=Np_level3_1_0 model=nmos_lvt nfin=2 l=21n m=1}
N 430 520 460 520 {lab=bandb1}
C {lab_pin.sym} 430 520 0 0 {name=l121 lab=bandb1}
N 500 520 520 520 {lab=vss}
C {lab_pin.sym} 520 520 0 1 {name=l122 lab=vss}
N 500 460 500 490 {lab=vbank}
C {sym/nfet.sym} 580 520 0 0 {name=Np_level3_1_1 model=nmos_lvt nfin=2 l=21n m=1}
N 530 520 560 520 {lab=bandb3}
C {lab_pin.sym} 530 520 0 0 {name=l123 lab=bandb3}
N 600 520 620 520 {lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l124 lab=vss}
N 600 460 600 490 {lab=vbank}
N 500 460 600 460 {lab=vbank}
C {lab_pin.sym} 500 460 0 0 {name=l125 lab=vbank}
N 500 580 600 580 {lab=level3_1}
N 500 550 500 580 {lab=level3_1}
N 600 550 600 580 {lab=level3_1}
N 600 580 680 580 {lab=level3_1}
C {opin.sym} 680 580 0 0 {name=p16 lab=level3_1}
C {capa.sym} 640 610 0 0 {name=Cw21 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 640 640 0 1 {name=l126 lab=vss}
C {sym/nfet.sym} 480 640 0 0 {name=Nn_level3_1_0 model=nmos_lvt nfin=1 l=21n m=1}
N 500 580 500 610 {}
N 430 640 460 640 {lab=band1}
C {lab_pin.sym} 430 640 0 0 {name=l127 lab=band1}
N 500 640 520 640 {lab=vss}
C {lab_pin.sym} 520 640 0 1 {name=l128 lab=vss}
C {sym/nfet.sym} 480 730 0 0 {name=Nn_level3_1_1 model=nmos_lvt nfin=1 l=21n m=1}
N 500 670 500 700 {}
N 500 700 540 700 {}
C {capa.sym} 540 730 0 0 {name=Cw22 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 540 760 0 1 {name=l129 lab=vss}
N 430 730 460 730 {lab=band3}
C {lab_pin.sym} 430 730 0 0 {name=l130 lab=band3}
N 500 730 520 730 {lab=vss}
C {lab_pin.sym} 520 730 0 1 {name=l131 lab=vss}
N 500 760 500 780 {lab=vss}
C {lab_pin.sym} 500 780 0 1 {name=l132 lab=vss}
T {level3_2} 800 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 820 520 0 0 {name=Np_level3_2_0 model=nmos_lvt nfin=4 l=21n m=1}
N 770 520 800 520 {lab=bandb2}
C {lab_pin.sym} 770 520 0 0 {name=l133 lab=bandb2}
N 840 520 860 520 {lab=vss}
C {lab_pin.sym} 860 520 0 1 {name=l134 lab=vss}
N 840 460 840 490 {lab=vbank}
C {sym/nfet.sym} 920 520 0 0 {name=Np_level3_2_1 model=nmos_lvt nfin=4 l=21n m=1}
N 870 520 900 520 {lab=bandb3}
C {lab_pin.sym} 870 520 0 0 {name=l135 lab=bandb3}
N 940 520 960 520 {lab=vss}
C {lab_pin.sym} 960 520 0 1 {name=l136 lab=vss}
N 940 460 940 490 {lab=vbank}
N 840 460 940 460 {lab=vbank}
C {lab_pin.sym} 840 460 0 0 {name=l137 lab=vbank}
N 840 580 940 580 {lab=level3_2}
N 840 550 840 580 {lab=level3_2}
N 940 550 940 580 {lab=level3_2}
N 940 580 1020 580 {lab=level3_2}
C {opin.sym} 1020 580 0 0 {name=p17 lab=level3_2}
C {capa.sym} 980 610 0 0 {name=Cw23 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 980 640 0 1 {name=l138 lab=vss}
C {sym/nfet.sym} 820 640 0 0 {name=Nn_level3_2_0 model=nmos_lvt nfin=1 l=21n m=1}
N 840 580 840 610 {}
N 770 640 800 640 {lab=band2}
C {lab_pin.sym} 770 640 0 0 {name=l139 lab=band2}
N 840 640 860 640 {lab=vss}
C {lab_pin.sym} 860 640 0 1 {name=l140 lab=vss}
C {sym/nfet.sym} 820 730 0 0 {name=Nn_level3_2_1 model=nmos_lvt nfin=1 l=21n m=1}
N 840 670 840 700 {}
N 840 700 880 700 {}
C {capa.sym} 880 730 0 0 {name=Cw24 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 880 760 0 1 {name=l141 lab=vss}
N 770 730 800 730 {lab=band3}
C {lab_pin.sym} 770 730 0 0 {name=l142 lab=band3}
N 840 730 860 730 {lab=vss}
C {lab_pin.sym} 860 730 0 1 {name=l143 lab=vss}
N 840 760 840 780 {lab=vss}
C {lab_pin.sym} 840 780 0 1 {name=l144 lab=vss}
T {level4_0} 1140 400 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1160 520 0 0 {name=Np_level4_0_0 model=nmos_lvt nfin=2 l=21n m=1}
N 1110 520 1140 520 {lab=bandb0}
C {lab_pin.sym} 1110 520 0 0 {name=l145 lab=bandb0}
N 1180 520 1200 520 {lab=vss}
C {lab_pin.sym} 1200 520 0 1 {name=l146 lab=vss}
N 1180 460 1180 490 {lab=vbank}
C {sym/nfet.sym} 1260 520 0 0 {name=Np_level4_0_1 model=nmos_lvt nfin=2 l=21n m=1}
N 1210 520 1240 520 {lab=bandb4}
C {lab_pin.sym} 1210 520 0 0 {name=l147 lab=bandb4}
N 1280 520 1300 520 {lab=vss}
C {lab_pin.sym} 1300 520 0 1 {name=l148 lab=vss}
N 1280 460 1280 490 {lab=vbank}
N 1180 460 1280 460 {lab=vbank}
C {lab_pin.sym} 1180 460 0 0 {name=l149 lab=vbank}
N 1180 580 1280 580 {lab=level4_0}
N 1180 550 1180 580 {lab=level4_0}
N 1280 550 1280 580 {lab=level4_0}
N 1280 580 1360 580 {lab=level4_0}
C {opin.sym} 1360 580 0 0 {name=p18 lab=level4_0}
C {capa.sym} 1320 610 0 0 {name=Cw25 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1320 640 0 1 {name=l150 lab=vss}
C {sym/nfet.sym} 1160 640 0 0 {name=Nn_level4_0_0 model=nmos_lvt nfin=1 l=21n m=1}
N 1180 580 1180 610 {}
N 1110 640 1140 640 {lab=band0}
C {lab_pin.sym} 1110 640 0 0 {name=l151 lab=band0}
N 1180 640 1200 640 {lab=vss}
C {lab_pin.sym} 1200 640 0 1 {name=l152 lab=vss}
C {sym/nfet.sym} 1160 730 0 0 {name=Nn_level4_0_1 model=nmos_lvt nfin=1 l=21n m=1}
N 1180 670 1180 700 {}
N 1180 700 1220 700 {}
C {capa.sym} 1220 730 0 0 {name=Cw26 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1220 760 0 1 {name=l153 lab=vss}
N 1110 730 1140 730 {lab=band4}
C {lab_pin.sym} 1110 730 0 0 {name=l154 lab=band4}
N 1180 730 1200 730 {lab=vss}
C {lab_pin.sym} 1200 730 0 1 {name=l155 lab=vss}
N 1180 760 1180 780 {lab=vss}
C {lab_pin.sym} 1180 780 0 1 {name=l156 lab=vss}
T {level4_1} -220 920 0 0 0.2 0.2 {}
C {sym/nfet.sym} -200 1040 0 0 {name=Np_level4_1_0 model=nmos_lvt nfin=6 l=21n m=1}
N -250 1040 -220 1040 {lab=bandb1}
C {lab_pin.sym} -250 1040 0 0 {name=l157 lab=bandb1}
N -180 1040 -160 1040 {lab=vss}
C {lab_pin.sym} -160 1040 0 1 {name=l158 lab=vss}
N -180 980 -180 1010 {lab=vbank}
C {sym/nfet.sym} -100 1040 0 0 {name=Np_level4_1_1 model=nmos_lvt nfin=6 l=21n m=1}
N -150 1040 -120 1040 {lab=bandb4}
C {lab_pin.sym} -150 1040 0 0 {name=l159 lab=bandb4}
N -80 1040 -60 1040 {lab=vss}
C {lab_pin.sym} -60 1040 0 1 {name=l160 lab=vss}
N -80 980 -80 1010 {lab=vbank}
N -180 980 -80 980 {lab=vbank}
C {lab_pin.sym} -180 980 0 0 {name=l161 lab=vbank}
N -180 1100 -80 1100 {lab=level4_1}
N -180 1070 -180 1100 {lab=level4_1}
N -80 1070 -80 1100 {lab=level4_1}
N -80 1100 0 1100 {lab=level4_1}
C {opin.sym} 0 1100 0 0 {name=p19 lab=level4_1}
C {capa.sym} -40 1130 0 0 {name=Cw27 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -40 1160 0 1 {name=l162 lab=vss}
C {sym/nfet.sym} -200 1160 0 0 {name=Nn_level4_1_0 model=nmos_lvt nfin=1 l=21n m=1}
N -180 1100 -180 1130 {}
N -250 1160 -220 1160 {lab=band1}
C {lab_pin.sym} -250 1160 0 0 {name=l163 lab=band1}
N -180 1160 -160 1160 {lab=vss}
C {lab_pin.sym} -160 1160 0 1 {name=l164 lab=vss}
C {sym/nfet.sym} -200 1250 0 0 {name=Nn_level4_1_1 model=nmos_lvt nfin=1 l=21n m=1}
N -180 1190 -180 1220 {}
N -180 1220 -140 1220 {}
C {capa.sym} -140 1250 0 0 {name=Cw28 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -140 1280 0 1 {name=l165 lab=vss}
N -250 1250 -220 1250 {lab=band4}
C {lab_pin.sym} -250 1250 0 0 {name=l166 lab=band4}
N -180 1250 -160 1250 {lab=vss}
C {lab_pin.sym} -160 1250 0 1 {name=l167 lab=vss}
N -180 1280 -180 1300 {lab=vss}
C {lab_pin.sym} -180 1300 0 1 {name=l168 lab=vss}
T {level4_2} 120 920 0 0 0.2 0.2 {}
C {sym/nfet.sym} 140 1040 0 0 {name=Np_level4_2_0 model=nmos_lvt nfin=12 l=21n m=1}
N 90 1040 120 1040 {lab=bandb2}
C {lab_pin.sym} 90 1040 0 0 {name=l169 lab=bandb2}
N 160 1040 180 1040 {lab=vss}
C {lab_pin.sym} 180 1040 0 1 {name=l170 lab=vss}
N 160 980 160 1010 {lab=vbank}
C {sym/nfet.sym} 240 1040 0 0 {name=Np_level4_2_1 model=nmos_lvt nfin=12 l=21n m=1}
N 190 1040 220 1040 {lab=bandb4}
C {lab_pin.sym} 190 1040 0 0 {name=l171 lab=bandb4}
N 260 1040 280 1040 {lab=vss}
C {lab_pin.sym} 280 1040 0 1 {name=l172 lab=vss}
N 260 980 260 1010 {lab=vbank}
N 160 980 260 980 {lab=vbank}
C {lab_pin.sym} 160 980 0 0 {name=l173 lab=vbank}
N 160 1100 260 1100 {lab=level4_2}
N 160 1070 160 1100 {lab=level4_2}
N 260 1070 260 1100 {lab=level4_2}
N 260 1100 340 1100 {lab=level4_2}
C {opin.sym} 340 1100 0 0 {name=p20 lab=level4_2}
C {capa.sym} 300 1130 0 0 {name=Cw29 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 300 1160 0 1 {name=l174 lab=vss}
C {sym/nfet.sym} 140 1160 0 0 {name=Nn_level4_2_0 model=nmos_lvt nfin=1 l=21n m=1}
N 160 1100 160 1130 {}
N 90 1160 120 1160 {lab=band2}
C {lab_pin.sym} 90 1160 0 0 {name=l175 lab=band2}
N 160 1160 180 1160 {lab=vss}
C {lab_pin.sym} 180 1160 0 1 {name=l176 lab=vss}
C {sym/nfet.sym} 140 1250 0 0 {name=Nn_level4_2_1 model=nmos_lvt nfin=1 l=21n m=1}
N 160 1190 160 1220 {}
N 160 1220 200 1220 {}
C {capa.sym} 200 1250 0 0 {name=Cw30 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 200 1280 0 1 {name=l177 lab=vss}
N 90 1250 120 1250 {lab=band4}
C {lab_pin.sym} 90 1250 0 0 {name=l178 lab=band4}
N 160 1250 180 1250 {lab=vss}
C {lab_pin.sym} 180 1250 0 1 {name=l179 lab=vss}
N 160 1280 160 1300 {lab=vss}
C {lab_pin.sym} 160 1300 0 1 {name=l180 lab=vss}
T {level34_0} 460 920 0 0 0.2 0.2 {}
C {sym/nfet.sym} 480 1040 0 0 {name=Np_level34_0_0 model=nmos_lvt nfin=2 l=21n m=1}
N 430 1040 460 1040 {lab=bandb0}
C {lab_pin.sym} 430 1040 0 0 {name=l181 lab=bandb0}
N 500 1040 520 1040 {lab=vss}
C {lab_pin.sym} 520 1040 0 1 {name=l182 lab=vss}
N 500 980 500 1010 {lab=vbank}
C {sym/nfet.sym} 580 1040 0 0 {name=Np_level34_0_1 model=nmos_lvt nfin=2 l=21n m=1}
N 530 1040 560 1040 {lab=bandb3}
C {lab_pin.sym} 530 1040 0 0 {name=l183 lab=bandb3}
N 600 1040 620 1040 {lab=vss}
C {lab_pin.sym} 620 1040 0 1 {name=l184 lab=vss}
N 600 980 600 1010 {lab=vbank}
C {sym/nfet.sym} 680 1040 0 0 {name=Np_level34_0_2 model=nmos_lvt nfin=2 l=21n m=1}
N 630 1040 660 1040 {lab=bandb4}
C {lab_pin.sym} 630 1040 0 0 {name=l185 lab=bandb4}
N 700 1040 720 1040 {lab=vss}
C {lab_pin.sym} 720 1040 0 1 {name=l186 lab=vss}
N 700 980 700 1010 {lab=vbank}
N 500 980 700 980 {lab=vbank}
C {lab_pin.sym} 500 980 0 0 {name=l187 lab=vbank}
N 500 1100 700 1100 {lab=level34_0}
N 500 1070 500 1100 {lab=level34_0}
N 600 1070 600 1100 {lab=level34_0}
N 700 1070 700 1100 {lab=level34_0}
N 700 1100 780 1100 {lab=level34_0}
C {opin.sym} 780 1100 0 0 {name=p21 lab=level34_0}
C {capa.sym} 740 1130 0 0 {name=Cw31 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 740 1160 0 1 {name=l188 lab=vss}
C {sym/nfet.sym} 480 1160 0 0 {name=Nn_level34_0_0 model=nmos_lvt nfin=1 l=21n m=1}
N 500 1100 500 1130 {}
N 430 1160 460 1160 {lab=band0}
C {lab_pin.sym} 430 1160 0 0 {name=l189 lab=band0}
N 500 1160 520 1160 {lab=vss}
C {lab_pin.sym} 520 1160 0 1 {name=l190 lab=vss}
C {sym/nfet.sym} 480 1250 0 0 {name=Nn_level34_0_1 model=nmos_lvt nfin=1 l=21n m=1}
N 500 1190 500 1220 {}
N 500 1220 540 1220 {}
C {capa.sym} 540 1250 0 0 {name=Cw32 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 540 1280 0 1 {name=l191 lab=vss}
N 430 1250 460 1250 {lab=band3}
C {lab_pin.sym} 430 1250 0 0 {name=l192 lab=band3}
N 500 1250 520 1250 {lab=vss}
C {lab_pin.sym} 520 1250 0 1 {name=l193 lab=vss}
C {sym/nfet.sym} 480 1340 0 0 {name=Nn_level34_0_2 model=nmos_lvt nfin=1 l=21n m=1}
N 500 1280 500 1310 {}
N 500 1310 540 1310 {}
C {capa.sym} 540 1340 0 0 {name=Cw33 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 540 1370 0 1 {name=l194 lab=vss}
N 430 1340 460 1340 {lab=band4}
C {lab_pin.sym} 430 1340 0 0 {name=l195 lab=band4}
N 500 1340 520 1340 {lab=vss}
C {lab_pin.sym} 520 1340 0 1 {name=l196 lab=vss}
N 500 1370 500 1390 {lab=vss}
C {lab_pin.sym} 500 1390 0 1 {name=l197 lab=vss}
T {level34_1} 800 920 0 0 0.2 0.2 {}
C {sym/nfet.sym} 820 1040 0 0 {name=Np_level34_1_0 model=nmos_lvt nfin=2 l=21n m=1}
N 770 1040 800 1040 {lab=bandb1}
C {lab_pin.sym} 770 1040 0 0 {name=l198 lab=bandb1}
N 840 1040 860 1040 {lab=vss}
C {lab_pin.sym} 860 1040 0 1 {name=l199 lab=vss}
N 840 980 840 1010 {lab=vbank}
C {sym/nfet.sym} 920 1040 0 0 {name=Np_level34_1_1 model=nmos_lvt nfin=2 l=21n m=1}
N 870 1040 900 1040 {lab=bandb3}
C {lab_pin.sym} 870 1040 0 0 {name=l200 lab=bandb3}
N 940 1040 960 1040 {lab=vss}
C {lab_pin.sym} 960 1040 0 1 {name=l201 lab=vss}
N 940 980 940 1010 {lab=vbank}
C {sym/nfet.sym} 1020 1040 0 0 {name=Np_level34_1_2 model=nmos_lvt nfin=2 l=21n m=1}
N 970 1040 1000 1040 {lab=bandb4}
C {lab_pin.sym} 970 1040 0 0 {name=l202 lab=bandb4}
N 1040 1040 1060 1040 {lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l203 lab=vss}
N 1040 980 1040 1010 {lab=vbank}
N 840 980 1040 980 {lab=vbank}
C {lab_pin.sym} 840 980 0 0 {name=l204 lab=vbank}
N 840 1100 1040 1100 {lab=level34_1}
N 840 1070 840 1100 {lab=level34_1}
N 940 1070 940 1100 {lab=level34_1}
N 1040 1070 1040 1100 {lab=level34_1}
N 1040 1100 1120 1100 {lab=level34_1}
C {opin.sym} 1120 1100 0 0 {name=p22 lab=level34_1}
C {capa.sym} 1080 1130 0 0 {name=Cw34 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1080 1160 0 1 {name=l205 lab=vss}
C {sym/nfet.sym} 820 1160 0 0 {name=Nn_level34_1_0 model=nmos_lvt nfin=1 l=21n m=1}
N 840 1100 840 1130 {}
N 770 1160 800 1160 {lab=band1}
C {lab_pin.sym} 770 1160 0 0 {name=l206 lab=band1}
N 840 1160 860 1160 {lab=vss}
C {lab_pin.sym} 860 1160 0 1 {name=l207 lab=vss}
C {sym/nfet.sym} 820 1250 0 0 {name=Nn_level34_1_1 model=nmos_lvt nfin=1 l=21n m=1}
N 840 1190 840 1220 {}
N 840 1220 880 1220 {}
C {capa.sym} 880 1250 0 0 {name=Cw35 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 880 1280 0 1 {name=l208 lab=vss}
N 770 1250 800 1250 {lab=band3}
C {lab_pin.sym} 770 1250 0 0 {name=l209 lab=band3}
N 840 1250 860 1250 {lab=vss}
C {lab_pin.sym} 860 1250 0 1 {name=l210 lab=vss}
C {sym/nfet.sym} 820 1340 0 0 {name=Nn_level34_1_2 model=nmos_lvt nfin=1 l=21n m=1}
N 840 1280 840 1310 {}
N 840 1310 880 1310 {}
C {capa.sym} 880 1340 0 0 {name=Cw36 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 880 1370 0 1 {name=l211 lab=vss}
N 770 1340 800 1340 {lab=band4}
C {lab_pin.sym} 770 1340 0 0 {name=l212 lab=band4}
N 840 1340 860 1340 {lab=vss}
C {lab_pin.sym} 860 1340 0 1 {name=l213 lab=vss}
N 840 1370 840 1390 {lab=vss}
C {lab_pin.sym} 840 1390 0 1 {name=l214 lab=vss}
T {level34_2} 1140 920 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1160 1040 0 0 {name=Np_level34_2_0 model=nmos_lvt nfin=2 l=21n m=1}
N 1110 1040 1140 1040 {lab=bandb2}
C {lab_pin.sym} 1110 1040 0 0 {name=l215 lab=bandb2}
N 1180 1040 1200 1040 {lab=vss}
C {lab_pin.sym} 1200 1040 0 1 {name=l216 lab=vss}
N 1180 980 1180 1010 {lab=vbank}
C {sym/nfet.sym} 1260 1040 0 0 {name=Np_level34_2_1 model=nmos_lvt nfin=2 l=21n m=1}
N 1210 1040 1240 1040 {lab=bandb3}
C {lab_pin.sym} 1210 1040 0 0 {name=l217 lab=bandb3}
N 1280 1040 1300 1040 {lab=vss}
C {lab_pin.sym} 1300 1040 0 1 {name=l218 lab=vss}
N 1280 980 1280 1010 {lab=vbank}
C {sym/nfet.sym} 1360 1040 0 0 {name=Np_level34_2_2 model=nmos_lvt nfin=2 l=21n m=1}
N 1310 1040 1340 1040 {lab=bandb4}
C {lab_pin.sym} 1310 1040 0 0 {name=l219 lab=bandb4}
N 1380 1040 1400 1040 {lab=vss}
C {lab_pin.sym} 1400 1040 0 1 {name=l220 lab=vss}
N 1380 980 1380 1010 {lab=vbank}
N 1180 980 1380 980 {lab=vbank}
C {lab_pin.sym} 1180 980 0 0 {name=l221 lab=vbank}
N 1180 1100 1380 1100 {lab=level34_2}
N 1180 1070 1180 1100 {lab=level34_2}
N 1280 1070 1280 1100 {lab=level34_2}
N 1380 1070 1380 1100 {lab=level34_2}
N 1380 1100 1460 1100 {lab=level34_2}
C {opin.sym} 1460 1100 0 0 {name=p23 lab=level34_2}
C {capa.sym} 1420 1130 0 0 {name=Cw37 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1420 1160 0 1 {name=l222 lab=vss}
C {sym/nfet.sym} 1160 1160 0 0 {name=Nn_level34_2_0 model=nmos_lvt nfin=1 l=21n m=1}
N 1180 1100 1180 1130 {}
N 1110 1160 1140 1160 {lab=band2}
C {lab_pin.sym} 1110 1160 0 0 {name=l223 lab=band2}
N 1180 1160 1200 1160 {lab=vss}
C {lab_pin.sym} 1200 1160 0 1 {name=l224 lab=vss}
C {sym/nfet.sym} 1160 1250 0 0 {name=Nn_level34_2_1 model=nmos_lvt nfin=1 l=21n m=1}
N 1180 1190 1180 1220 {}
N 1180 1220 1220 1220 {}
C {capa.sym} 1220 1250 0 0 {name=Cw38 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1220 1280 0 1 {name=l225 lab=vss}
N 1110 1250 1140 1250 {lab=band3}
C {lab_pin.sym} 1110 1250 0 0 {name=l226 lab=band3}
N 1180 1250 1200 1250 {lab=vss}
C {lab_pin.sym} 1200 1250 0 1 {name=l227 lab=vss}
C {sym/nfet.sym} 1160 1340 0 0 {name=Nn_level34_2_2 model=nmos_lvt nfin=1 l=21n m=1}
N 1180 1280 1180 1310 {}
N 1180 1310 1220 1310 {}
C {capa.sym} 1220 1340 0 0 {name=Cw39 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1220 1370 0 1 {name=l228 lab=vss}
N 1110 1340 1140 1340 {lab=band4}
C {lab_pin.sym} 1110 1340 0 0 {name=l229 lab=band4}
N 1180 1340 1200 1340 {lab=vss}
C {lab_pin.sym} 1200 1340 0 1 {name=l230 lab=vss}
N 1180 1370 1180 1390 {lab=vss}
C {lab_pin.sym} 1180 1390 0 1 {name=l231 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1300 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -1300 -460 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -1300 -440 0 0 {name=p4 lab=band0}
C {ipin.sym} -1300 -420 0 0 {name=p5 lab=band1}
C {ipin.sym} -1300 -400 0 0 {name=p6 lab=band2}
C {ipin.sym} -1300 -380 0 0 {name=p7 lab=band3}
C {ipin.sym} -1300 -360 0 0 {name=p8 lab=band4}
C {ipin.sym} -1300 -340 0 0 {name=p9 lab=run}
C {opin.sym} -1300 -320 0 0 {name=p10 lab=ph0}
C {opin.sym} -1300 -300 0 0 {name=p11 lab=ph1}
C {opin.sym} -1300 -280 0 0 {name=p12 lab=ph2}
C {opin.sym} -1300 -260 0 0 {name=p13 lab=ph3}
C {opin.sym} -1300 -240 0 0 {name=p14 lab=ph4}
C {opin.sym} -1300 -220 0 0 {name=p15 lab=ph5}
C {opin.sym} -1300 -200 0 0 {name=p16 lab=ph6}
C {opin.sym} -1300 -180 0 0 {name=p17 lab=ph7}
T {ring: four pseudo-differential stages, ph<k> at k x 45 degrees} -1300 -640 0 0 0.35 0.35 {}
C {sym/pfet.sym} -780 -300 2 1 {name=Nheader model=pmos_lvt nfin=450 l=42n m=1}
N -860 -300 -800 -300 {lab=vctrl}
C {lab_pin.sym} -860 -300 0 0 {name=l1 lab=vctrl}
N -760 -330 -760 -350 {lab=vdd}
C {lab_pin.sym} -760 -350 0 1 {name=l2 lab=vdd}
N -760 -300 -730 -300 {lab=vdd}
C {lab_pin.sym} -730 -300 0 1 {name=l3 lab=vdd}
C {sym/pfet.sym} -620 -300 2 1 {name=Nfloor model=pmos_lvt nfin=90 l=42n m=1}
N -670 -300 -640 -300 {lab=vss}
C {lab_pin.sym} -670 -300 0 0 {name=l4 lab=vss}
N -600 -330 -600 -350 {lab=vdd}
C {lab_pin.sym} -600 -350 0 1 {name=l5 lab=vdd}
N -600 -300 -570 -300 {lab=vdd}
C {lab_pin.sym} -570 -300 0 1 {name=l6 lab=vdd}
T {450-fin header tunes each band by 16 to 24 % over vctrl 0.15 to 0.45 V} -900 -460 0 0 0.25 0.25 {}
T {header and floor at 42 nm, the stage devices at 32 nm} -900 -485 0 0 0.25 0.25 {}
T {always-on floor device bounds Kvco and keeps vring above 0.5 V} -900 -435 0 0 0.25 0.25 {}
T {decap smooths the ring supply} -900 -410 0 0 0.25 0.25 {}
C {capa.sym} -480 -90 0 0 {name=Cdec value=\{0.3p*cscale\} m=1}
C {lab_pin.sym} -480 -60 0 0 {name=l7 lab=vss}
C {capa.sym} -400 -90 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -400 -60 0 0 {name=l8 lab=vss}
N -760 -270 -760 -120 {lab=vring}
N -760 -120 -600 -120 {lab=vring}
N -600 -120 -480 -120 {lab=vring}
N -480 -120 -400 -120 {lab=vring}
N -400 -120 0 -120 {lab=vring}
N 0 -120 300 -120 {lab=vring}
N 300 -120 600 -120 {lab=vring}
N 600 -120 900 -120 {lab=vring}
N -600 -270 -600 -120 {lab=vring}
C {lab_wire.sym} -300 -120 0 0 {name=l9 lab=vring}
C {sym/pfet.sym} -780 250 2 1 {name=Nrunbp model=pmos_lvt nfin=8 l=21n m=1}
C {sym/nfet.sym} -780 350 0 0 {name=Nrunbn model=nmos_lvt nfin=6 l=21n m=1}
N -800 250 -800 300 {lab=run}
N -800 300 -800 350 {lab=run}
N -760 280 -760 300 {lab=runb}
N -760 300 -760 320 {lab=runb}
N -760 250 -730 250 {lab=vdd}
C {lab_pin.sym} -730 250 0 1 {name=l10 lab=vdd}
N -760 350 -730 350 {lab=vss}
C {lab_pin.sym} -730 350 0 1 {name=l11 lab=vss}
N -760 220 -760 200 {lab=vdd}
C {lab_pin.sym} -760 200 0 1 {name=l12 lab=vdd}
N -760 380 -760 400 {lab=vss}
C {lab_pin.sym} -760 400 0 1 {name=l13 lab=vss}
N -760 300 -700 300 {lab=runb}
N -700 300 -660 300 {lab=runb}
C {capa.sym} -700 330 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -700 360 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -660 300 0 1 {name=l15 lab=runb}
T {runb drives four 108-fin gates} -900 450 0 0 0.25 0.25 {}
N -800 300 -860 300 {lab=run}
N -860 300 -860 120 {lab=run}
N -860 120 20 120 {lab=run}
N 20 120 320 120 {lab=run}
N 320 120 620 120 {lab=run}
N 620 120 920 120 {lab=run}
C {lab_wire.sym} -300 120 0 0 {name=l16 lab=run}
N -100 -160 40 -160 {lab=runb}
N 40 -160 340 -160 {lab=runb}
N 340 -160 640 -160 {lab=runb}
N 640 -160 940 -160 {lab=runb}
C {lab_pin.sym} -100 -160 0 0 {name=l17 lab=runb}
C {ring_stage.sym} 0 0 0 0 {name=xstage0}
N 0 -80 0 -120 {lab=vring}
N 40 -80 40 -160 {lab=runb}
N 20 80 20 120 {lab=run}
N -40 -80 -40 -100 {lab=vdd}
C {lab_pin.sym} -40 -100 0 0 {name=l18 lab=vdd}
N -20 80 -20 100 {lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=vss}
N 80 -20 220 -20 {lab=ph1}
C {lab_wire.sym} 150 -20 0 0 {name=l20 lab=ph1}
N 80 20 220 20 {lab=ph5}
C {lab_wire.sym} 150 20 0 0 {name=l21 lab=ph5}
C {ring_stage.sym} 300 0 0 0 {name=xstage1}
N 300 -80 300 -120 {lab=vring}
N 340 -80 340 -160 {lab=runb}
N 320 80 320 120 {lab=run}
N 260 -80 260 -100 {lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=l22 lab=vdd}
N 280 80 280 100 {lab=vss}
C {lab_pin.sym} 280 100 0 0 {name=l23 lab=vss}
N 380 -20 520 -20 {lab=ph2}
C {lab_wire.sym} 450 -20 0 0 {name=l24 lab=ph2}
N 380 20 520 20 {lab=ph6}
C {lab_wire.sym} 450 20 0 0 {name=l25 lab=ph6}
C {ring_stage.sym} 600 0 0 0 {name=xstage2}
N 600 -80 600 -120 {lab=vring}
N 640 -80 640 -160 {lab=runb}
N 620 80 620 120 {lab=run}
N 560 -80 560 -100 {lab=vdd}
C {lab_pin.sym} 560 -100 0 0 {name=l26 lab=vdd}
N 580 80 580 100 {lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l27 lab=vss}
N 680 -20 820 -20 {lab=ph3}
C {lab_wire.sym} 750 -20 0 0 {name=l28 lab=ph3}
N 680 20 820 20 {lab=ph7}
C {lab_wire.sym} 750 20 0 0 {name=l29 lab=ph7}
C {ring_stage.sym} 900 0 0 0 {name=xstage3}
N 900 -80 900 -120 {lab=vring}
N 940 -80 940 -160 {lab=runb}
N 920 80 920 120 {lab=run}
N 860 -80 860 -100 {lab=vdd}
C {lab_pin.sym} 860 -100 0 0 {name=l30 lab=vdd}
N 880 80 880 100 {lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l31 lab=vss}
N -80 -20 -120 -20 {lab=ph0}
C {lab_pin.sym} -120 -20 0 0 {name=l32 lab=ph0}
N -80 20 -120 20 {lab=ph4}
C {lab_pin.sym} -120 20 0 0 {name=l33 lab=ph4}
N 980 -20 1020 -20 {lab=ph4}
C {lab_pin.sym} 1020 -20 0 1 {name=l34 lab=ph4}
N 980 20 1020 20 {lab=ph0}
C {lab_pin.sym} 1020 20 0 1 {name=l35 lab=ph0}
T {the last stage crosses over (ph4 to in, ph0 to inb of the first), so the ring oscillates} -120 -260 0 0 0.25 0.25 {}
C {sym/pfet_split.sym} 20 600 2 1 {name=Nxp0 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 20 700 0 0 {name=Nxn0 model=nmos_lvt nfin=15 l=32n m=2}
N 0 600 0 650 {lab=ph4}
N 0 650 0 700 {lab=ph4}
N 40 630 40 650 {lab=ph0}
N 40 650 40 670 {lab=ph0}
N 40 600 70 600 {lab=vdd}
C {lab_pin.sym} 70 600 0 1 {name=l36 lab=vdd}
N 40 700 70 700 {lab=vss}
C {lab_pin.sym} 70 700 0 1 {name=l37 lab=vss}
N -40 650 0 650 {lab=ph4}
C {lab_pin.sym} -40 650 0 0 {name=l38 lab=ph4}
N 40 650 100 650 {lab=ph0}
C {lab_pin.sym} 100 650 0 1 {name=l39 lab=ph0}
N 40 570 40 550 {lab=vring}
C {lab_pin.sym} 40 550 0 1 {name=l40 lab=vring}
N 40 730 40 750 {lab=vss}
C {lab_pin.sym} 40 750 0 1 {name=l41 lab=vss}
C {sym/pfet_split.sym} 240 600 2 1 {name=Nxp1 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 240 700 0 0 {name=Nxn1 model=nmos_lvt nfin=15 l=32n m=2}
N 220 600 220 650 {lab=ph5}
N 220 650 220 700 {lab=ph5}
N 260 630 260 650 {lab=ph1}
N 260 650 260 670 {lab=ph1}
N 260 600 290 600 {lab=vdd}
C {lab_pin.sym} 290 600 0 1 {name=l42 lab=vdd}
N 260 700 290 700 {lab=vss}
C {lab_pin.sym} 290 700 0 1 {name=l43 lab=vss}
N 180 650 220 650 {lab=ph5}
C {lab_pin.sym} 180 650 0 0 {name=l44 lab=ph5}
N 260 650 320 650 {lab=ph1}
C {lab_pin.sym} 320 650 0 1 {name=l45 lab=ph1}
N 260 570 260 550 {lab=vring}
C {lab_pin.sym} 260 550 0 1 {name=l46 lab=vring}
N 260 730 260 750 {lab=vss}
C {lab_pin.sym} 260 750 0 1 {name=l47 lab=vss}
C {sym/pfet_split.sym} 460 600 2 1 {name=Nxp2 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 460 700 0 0 {name=Nxn2 model=nmos_lvt nfin=15 l=32n m=2}
N 440 600 440 650 {lab=ph6}
N 440 650 440 700 {lab=ph6}
N 480 630 480 650 {lab=ph2}
N 480 650 480 670 {lab=ph2}
N 480 600 510 600 {lab=vdd}
C {lab_pin.sym} 510 600 0 1 {name=l48 lab=vdd}
N 480 700 510 700 {lab=vss}
C {lab_pin.sym} 510 700 0 1 {name=l49 lab=vss}
N 400 650 440 650 {lab=ph6}
C {lab_pin.sym} 400 650 0 0 {name=l50 lab=ph6}
N 480 650 540 650 {lab=ph2}
C {lab_pin.sym} 540 650 0 1 {name=l51 lab=ph2}
N 480 570 480 550 {lab=vring}
C {lab_pin.sym} 480 550 0 1 {name=l52 lab=vring}
N 480 730 480 750 {lab=vss}
C {lab_pin.sym} 480 750 0 1 {name=l53 lab=vss}
C {sym/pfet_split.sym} 680 600 2 1 {name=Nxp3 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 680 700 0 0 {name=Nxn3 model=nmos_lvt nfin=15 l=32n m=2}
N 660 600 660 650 {lab=ph7}
N 660 650 660 700 {lab=ph7}
N 700 630 700 650 {lab=ph3}
N 700 650 700 670 {lab=ph3}
N 700 600 730 600 {lab=vdd}
C {lab_pin.sym} 730 600 0 1 {name=l54 lab=vdd}
N 700 700 730 700 {lab=vss}
C {lab_pin.sym} 730 700 0 1 {name=l55 lab=vss}
N 620 650 660 650 {lab=ph7}
C {lab_pin.sym} 620 650 0 0 {name=l56 lab=ph7}
N 700 650 760 650 {lab=ph3}
C {lab_pin.sym} 760 650 0 1 {name=l57 lab=ph3}
N 700 570 700 550 {lab=vring}
C {lab_pin.sym} 700 550 0 1 {name=l58 lab=vring}
N 700 730 700 750 {lab=vss}
C {lab_pin.sym} 700 750 0 1 {name=l59 lab=vss}
C {sym/pfet_split.sym} 900 600 2 1 {name=Nxp4 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 900 700 0 0 {name=Nxn4 model=nmos_lvt nfin=15 l=32n m=2}
N 880 600 880 650 {lab=ph0}
N 880 650 880 700 {lab=ph0}
N 920 630 920 650 {lab=ph4}
N 920 650 920 670 {lab=ph4}
N 920 600 950 600 {lab=vdd}
C {lab_pin.sym} 950 600 0 1 {name=l60 lab=vdd}
N 920 700 950 700 {lab=vss}
C {lab_pin.sym} 950 700 0 1 {name=l61 lab=vss}
N 840 650 880 650 {lab=ph0}
C {lab_pin.sym} 840 650 0 0 {name=l62 lab=ph0}
N 920 650 980 650 {lab=ph4}
C {lab_pin.sym} 980 650 0 1 {name=l63 lab=ph4}
N 920 570 920 550 {lab=vring}
C {lab_pin.sym} 920 550 0 1 {name=l64 lab=vring}
N 920 730 920 750 {lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=l65 lab=vss}
C {sym/pfet_split.sym} 1120 600 2 1 {name=Nxp5 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 1120 700 0 0 {name=Nxn5 model=nmos_lvt nfin=15 l=32n m=2}
N 1100 600 1100 650 {lab=ph1}
N 1100 650 1100 700 {lab=ph1}
N 1140 630 1140 650 {lab=ph5}
N 1140 650 1140 670 {lab=ph5}
N 1140 600 1170 600 {lab=vdd}
C {lab_pin.sym} 1170 600 0 1 {name=l66 lab=vdd}
N 1140 700 1170 700 {lab=vss}
C {lab_pin.sym} 1170 700 0 1 {name=l67 lab=vss}
N 1060 650 1100 650 {lab=ph1}
C {lab_pin.sym} 1060 650 0 0 {name=l68 lab=ph1}
N 1140 650 1200 650 {lab=ph5}
C {lab_pin.sym} 1200 650 0 1 {name=l69 lab=ph5}
N 1140 570 1140 550 {lab=vring}
C {lab_pin.sym} 1140 550 0 1 {name=l70 lab=vring}
N 1140 730 1140 750 {lab=vss}
C {lab_pin.sym} 1140 750 0 1 {name=l71 lab=vss}
C {sym/pfet_split.sym} 1340 600 2 1 {name=Nxp6 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 1340 700 0 0 {name=Nxn6 model=nmos_lvt nfin=15 l=32n m=2}
N 1320 600 1320 650 {lab=ph2}
N 1320 650 1320 700 {lab=ph2}
N 1360 630 1360 650 {lab=ph6}
N 1360 650 1360 670 {lab=ph6}
N 1360 600 1390 600 {lab=vdd}
C {lab_pin.sym} 1390 600 0 1 {name=l72 lab=vdd}
N 1360 700 1390 700 {lab=vss}
C {lab_pin.sym} 1390 700 0 1 {name=l73 lab=vss}
N 1280 650 1320 650 {lab=ph2}
C {lab_pin.sym} 1280 650 0 0 {name=l74 lab=ph2}
N 1360 650 1420 650 {lab=ph6}
C {lab_pin.sym} 1420 650 0 1 {name=l75 lab=ph6}
N 1360 570 1360 550 {lab=vring}
C {lab_pin.sym} 1360 550 0 1 {name=l76 lab=vring}
N 1360 730 1360 750 {lab=vss}
C {lab_pin.sym} 1360 750 0 1 {name=l77 lab=vss}
C {sym/pfet_split.sym} 1560 600 2 1 {name=Nxp7 model=pmos_lvt nfin=22 l=32n m=2}
C {sym/nfet_split.sym} 1560 700 0 0 {name=Nxn7 model=nmos_lvt nfin=15 l=32n m=2}
N 1540 600 1540 650 {lab=ph3}
N 1540 650 1540 700 {lab=ph3}
N 1580 630 1580 650 {lab=ph7}
N 1580 650 1580 670 {lab=ph7}
N 1580 600 1610 600 {lab=vdd}
C {lab_pin.sym} 1610 600 0 1 {name=l78 lab=vdd}
N 1580 700 1610 700 {lab=vss}
C {lab_pin.sym} 1610 700 0 1 {name=l79 lab=vss}
N 1500 650 1540 650 {lab=ph3}
C {lab_pin.sym} 1500 650 0 0 {name=l80 lab=ph3}
N 1580 650 1640 650 {lab=ph7}
C {lab_pin.sym} 1640 650 0 1 {name=l81 lab=ph7}
N 1580 570 1580 550 {lab=vring}
C {lab_pin.sym} 1580 550 0 1 {name=l82 lab=vring}
N 1580 730 1580 750 {lab=vss}
C {lab_pin.sym} 1580 750 0 1 {name=l83 lab=vss}
T {cross inverters at 0.6 of the forward drive, 2 x 22 P and 2 x 15 N fins: each node driven from its complement.} -120 470 0 0 0.25 0.25 {}
T {Weaker ones let the ring latch with complementary nodes equal, and they hold each stage while run is low} -120 495 0 0 0.25 0.25 {}
T {32 nm like the forward devices, so the 0.6 ratio holds} -120 520 0 0 0.25 0.25 {}
C {ring_bank.sym} 0 950 0 0 {name=xbank0}
N 0 870 0 850 {lab=ph0}
C {lab_pin.sym} 0 850 0 1 {name=l84 lab=ph0}
N -60 910 -80 910 {lab=band0}
C {lab_pin.sym} -80 910 0 0 {name=l85 lab=band0}
N -60 930 -80 930 {lab=band1}
C {lab_pin.sym} -80 930 0 0 {name=l86 lab=band1}
N -60 950 -80 950 {lab=band2}
C {lab_pin.sym} -80 950 0 0 {name=l87 lab=band2}
N -60 970 -80 970 {lab=band3}
C {lab_pin.sym} -80 970 0 0 {name=l88 lab=band3}
N -60 990 -80 990 {lab=band4}
C {lab_pin.sym} -80 990 0 0 {name=l89 lab=band4}
N 0 1030 0 1050 {lab=vss}
C {lab_pin.sym} 0 1050 0 0 {name=l90 lab=vss}
C {ring_bank.sym} 220 950 0 0 {name=xbank1}
N 220 870 220 850 {lab=ph1}
C {lab_pin.sym} 220 850 0 1 {name=l91 lab=ph1}
N 160 910 140 910 {lab=band0}
C {lab_pin.sym} 140 910 0 0 {name=l92 lab=band0}
N 160 930 140 930 {lab=band1}
C {lab_pin.sym} 140 930 0 0 {name=l93 lab=band1}
N 160 950 140 950 {lab=band2}
C {lab_pin.sym} 140 950 0 0 {name=l94 lab=band2}
N 160 970 140 970 {lab=band3}
C {lab_pin.sym} 140 970 0 0 {name=l95 lab=band3}
N 160 990 140 990 {lab=band4}
C {lab_pin.sym} 140 990 0 0 {name=l96 lab=band4}
N 220 1030 220 1050 {lab=vss}
C {lab_pin.sym} 220 1050 0 0 {name=l97 lab=vss}
C {ring_bank.sym} 440 950 0 0 {name=xbank2}
N 440 870 440 850 {lab=ph2}
C {lab_pin.sym} 440 850 0 1 {name=l98 lab=ph2}
N 380 910 360 910 {lab=band0}
C {lab_pin.sym} 360 910 0 0 {name=l99 lab=band0}
N 380 930 360 930 {lab=band1}
C {lab_pin.sym} 360 930 0 0 {name=l100 lab=band1}
N 380 950 360 950 {lab=band2}
C {lab_pin.sym} 360 950 0 0 {name=l101 lab=band2}
N 380 970 360 970 {lab=band3}
C {lab_pin.sym} 360 970 0 0 {name=l102 lab=band3}
N 380 990 360 990 {lab=band4}
C {lab_pin.sym} 360 990 0 0 {name=l103 lab=band4}
N 440 1030 440 1050 {lab=vss}
C {lab_pin.sym} 440 1050 0 0 {name=l104 lab=vss}
C {ring_bank.sym} 660 950 0 0 {name=xbank3}
N 660 870 660 850 {lab=ph3}
C {lab_pin.sym} 660 850 0 1 {name=l105 lab=ph3}
N 600 910 580 910 {lab=band0}
C {lab_pin.sym} 580 910 0 0 {name=l106 lab=band0}
N 600 930 580 930 {lab=band1}
C {lab_pin.sym} 580 930 0 0 {name=l107 lab=band1}
N 600 950 580 950 {lab=band2}
C {lab_pin.sym} 580 950 0 0 {name=l108 lab=band2}
N 600 970 580 970 {lab=band3}
C {lab_pin.sym} 580 970 0 0 {name=l109 lab=band3}
N 600 990 580 990 {lab=band4}
C {lab_pin.sym} 580 990 0 0 {name=l110 lab=band4}
N 660 1030 660 1050 {lab=vss}
C {lab_pin.sym} 660 1050 0 0 {name=l111 lab=vss}
C {ring_bank.sym} 880 950 0 0 {name=xbank4}
N 880 870 880 850 {lab=ph4}
C {lab_pin.sym} 880 850 0 1 {name=l112 lab=ph4}
N 820 910 800 910 {lab=band0}
C {lab_pin.sym} 800 910 0 0 {name=l113 lab=band0}
N 820 930 800 930 {lab=band1}
C {lab_pin.sym} 800 930 0 0 {name=l114 lab=band1}
N 820 950 800 950 {lab=band2}
C {lab_pin.sym} 800 950 0 0 {name=l115 lab=band2}
N 820 970 800 970 {lab=band3}
C {lab_pin.sym} 800 970 0 0 {name=l116 lab=band3}
N 820 990 800 990 {lab=band4}
C {lab_pin.sym} 800 990 0 0 {name=l117 lab=band4}
N 880 1030 880 1050 {lab=vss}
C {lab_pin.sym} 880 1050 0 0 {name=l118 lab=vss}
C {ring_bank.sym} 1100 950 0 0 {name=xbank5}
N 1100 870 1100 850 {lab=ph5}
C {lab_pin.sym} 1100 850 0 1 {name=l119 lab=ph5}
N 1040 910 1020 910 {lab=band0}
C {lab_pin.sym} 1020 910 0 0 {name=l120 lab=band0}
N 1040 930 1020 930 {lab=band1}
C {lab_pin.sym} 1020 930 0 0 {name=l121 lab=band1}
N 1040 950 1020 950 {lab=band2}
C {lab_pin.sym} 1020 950 0 0 {name=l122 lab=band2}
N 1040 970 1020 970 {lab=band3}
C {lab_pin.sym} 1020 970 0 0 {name=l123 lab=band3}
N 1040 990 1020 990 {lab=band4}
C {lab_pin.sym} 1020 990 0 0 {name=l124 lab=band4}
N 1100 1030 1100 1050 {lab=vss}
C {lab_pin.sym} 1100 1050 0 0 {name=l125 lab=vss}
C {ring_bank.sym} 1320 950 0 0 {name=xbank6}
N 1320 870 1320 850 {lab=ph6}
C {lab_pin.sym} 1320 850 0 1 {name=l126 lab=ph6}
N 1260 910 1240 910 {lab=band0}
C {lab_pin.sym} 1240 910 0 0 {name=l127 lab=band0}
N 1260 930 1240 930 {lab=band1}
C {lab_pin.sym} 1240 930 0 0 {name=l128 lab=band1}
N 1260 950 1240 950 {lab=band2}
C {lab_pin.sym} 1240 950 0 0 {name=l129 lab=band2}
N 1260 970 1240 970 {lab=band3}
C {lab_pin.sym} 1240 970 0 0 {name=l130 lab=band3}
N 1260 990 1240 990 {lab=band4}
C {lab_pin.sym} 1240 990 0 0 {name=l131 lab=band4}
N 1320 1030 1320 1050 {lab=vss}
C {lab_pin.sym} 1320 1050 0 0 {name=l132 lab=vss}
C {ring_bank.sym} 1540 950 0 0 {name=xbank7}
N 1540 870 1540 850 {lab=ph7}
C {lab_pin.sym} 1540 850 0 1 {name=l133 lab=ph7}
N 1480 910 1460 910 {lab=band0}
C {lab_pin.sym} 1460 910 0 0 {name=l134 lab=band0}
N 1480 930 1460 930 {lab=band1}
C {lab_pin.sym} 1460 930 0 0 {name=l135 lab=band1}
N 1480 950 1460 950 {lab=band2}
C {lab_pin.sym} 1460 950 0 0 {name=l136 lab=band2}
N 1480 970 1460 970 {lab=band3}
C {lab_pin.sym} 1460 970 0 0 {name=l137 lab=band3}
N 1480 990 1460 990 {lab=band4}
C {lab_pin.sym} 1460 990 0 0 {name=l138 lab=band4}
N 1540 1030 1540 1050 {lab=vss}
C {lab_pin.sym} 1540 1050 0 0 {name=l139 lab=vss}
T {one segmented band bank a node (ring_bank), no fixed capacitor} -120 800 0 0 0.25 0.25 {}

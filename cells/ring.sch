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
N 0 850 0 830 {lab=ph0}
C {lab_pin.sym} 0 830 0 1 {name=l140 lab=ph0}
N -180 910 -200 910 {lab=band0}
C {lab_pin.sym} -200 910 0 0 {name=l141 lab=band0}
N -180 930 -200 930 {lab=band1}
C {lab_pin.sym} -200 930 0 0 {name=l142 lab=band1}
N -180 950 -200 950 {lab=band2}
C {lab_pin.sym} -200 950 0 0 {name=l143 lab=band2}
N -180 970 -200 970 {lab=band3}
C {lab_pin.sym} -200 970 0 0 {name=l144 lab=band3}
N -180 990 -200 990 {lab=band4}
C {lab_pin.sym} -200 990 0 0 {name=l145 lab=band4}
N 180 950 200 950 {lab=vss}
C {lab_pin.sym} 200 950 0 1 {name=l146 lab=vss}
N -140 1050 -140 1400 {lab=level0}
N -120 1050 -120 1400 {lab=level1}
N -100 1050 -100 1400 {lab=level2}
N -80 1050 -80 1400 {lab=level3}
N -60 1050 -60 1400 {lab=level4}
N -40 1050 -40 1400 {lab=level34}
N -20 1050 -20 1400 {lab=level3_0}
N 0 1050 0 1400 {lab=level3_1}
N 20 1050 20 1400 {lab=level3_2}
N 40 1050 40 1400 {lab=level4_0}
N 60 1050 60 1400 {lab=level4_1}
N 80 1050 80 1400 {lab=level4_2}
N 100 1050 100 1400 {lab=level34_0}
N 120 1050 120 1400 {lab=level34_1}
N 140 1050 140 1400 {lab=level34_2}
C {ring_bank.sym} 440 950 0 0 {name=xbank1}
N 440 850 440 830 {lab=ph1}
C {lab_pin.sym} 440 830 0 1 {name=l147 lab=ph1}
N 260 910 240 910 {lab=band0}
C {lab_pin.sym} 240 910 0 0 {name=l148 lab=band0}
N 260 930 240 930 {lab=band1}
C {lab_pin.sym} 240 930 0 0 {name=l149 lab=band1}
N 260 950 240 950 {lab=band2}
C {lab_pin.sym} 240 950 0 0 {name=l150 lab=band2}
N 260 970 240 970 {lab=band3}
C {lab_pin.sym} 240 970 0 0 {name=l151 lab=band3}
N 260 990 240 990 {lab=band4}
C {lab_pin.sym} 240 990 0 0 {name=l152 lab=band4}
N 620 950 640 950 {lab=vss}
C {lab_pin.sym} 640 950 0 1 {name=l153 lab=vss}
N 300 1050 300 1080 {lab=level0}
N 320 1050 320 1100 {lab=level1}
N 340 1050 340 1120 {lab=level2}
N 360 1050 360 1140 {lab=level3}
N 380 1050 380 1160 {lab=level4}
N 400 1050 400 1180 {lab=level34}
N 420 1050 420 1200 {lab=level3_0}
N 440 1050 440 1220 {lab=level3_1}
N 460 1050 460 1240 {lab=level3_2}
N 480 1050 480 1260 {lab=level4_0}
N 500 1050 500 1280 {lab=level4_1}
N 520 1050 520 1300 {lab=level4_2}
N 540 1050 540 1320 {lab=level34_0}
N 560 1050 560 1340 {lab=level34_1}
N 580 1050 580 1360 {lab=level34_2}
C {ring_bank.sym} 880 950 0 0 {name=xbank2}
N 880 850 880 830 {lab=ph2}
C {lab_pin.sym} 880 830 0 1 {name=l154 lab=ph2}
N 700 910 680 910 {lab=band0}
C {lab_pin.sym} 680 910 0 0 {name=l155 lab=band0}
N 700 930 680 930 {lab=band1}
C {lab_pin.sym} 680 930 0 0 {name=l156 lab=band1}
N 700 950 680 950 {lab=band2}
C {lab_pin.sym} 680 950 0 0 {name=l157 lab=band2}
N 700 970 680 970 {lab=band3}
C {lab_pin.sym} 680 970 0 0 {name=l158 lab=band3}
N 700 990 680 990 {lab=band4}
C {lab_pin.sym} 680 990 0 0 {name=l159 lab=band4}
N 1060 950 1080 950 {lab=vss}
C {lab_pin.sym} 1080 950 0 1 {name=l160 lab=vss}
N 740 1050 740 1080 {lab=level0}
N 760 1050 760 1100 {lab=level1}
N 780 1050 780 1120 {lab=level2}
N 800 1050 800 1140 {lab=level3}
N 820 1050 820 1160 {lab=level4}
N 840 1050 840 1180 {lab=level34}
N 860 1050 860 1200 {lab=level3_0}
N 880 1050 880 1220 {lab=level3_1}
N 900 1050 900 1240 {lab=level3_2}
N 920 1050 920 1260 {lab=level4_0}
N 940 1050 940 1280 {lab=level4_1}
N 960 1050 960 1300 {lab=level4_2}
N 980 1050 980 1320 {lab=level34_0}
N 1000 1050 1000 1340 {lab=level34_1}
N 1020 1050 1020 1360 {lab=level34_2}
C {ring_bank.sym} 1320 950 0 0 {name=xbank3}
N 1320 850 1320 830 {lab=ph3}
C {lab_pin.sym} 1320 830 0 1 {name=l161 lab=ph3}
N 1140 910 1120 910 {lab=band0}
C {lab_pin.sym} 1120 910 0 0 {name=l162 lab=band0}
N 1140 930 1120 930 {lab=band1}
C {lab_pin.sym} 1120 930 0 0 {name=l163 lab=band1}
N 1140 950 1120 950 {lab=band2}
C {lab_pin.sym} 1120 950 0 0 {name=l164 lab=band2}
N 1140 970 1120 970 {lab=band3}
C {lab_pin.sym} 1120 970 0 0 {name=l165 lab=band3}
N 1140 990 1120 990 {lab=band4}
C {lab_pin.sym} 1120 990 0 0 {name=l166 lab=band4}
N 1500 950 1520 950 {lab=vss}
C {lab_pin.sym} 1520 950 0 1 {name=l167 lab=vss}
N 1180 1050 1180 1080 {lab=level0}
N 1200 1050 1200 1100 {lab=level1}
N 1220 1050 1220 1120 {lab=level2}
N 1240 1050 1240 1140 {lab=level3}
N 1260 1050 1260 1160 {lab=level4}
N 1280 1050 1280 1180 {lab=level34}
N 1300 1050 1300 1200 {lab=level3_0}
N 1320 1050 1320 1220 {lab=level3_1}
N 1340 1050 1340 1240 {lab=level3_2}
N 1360 1050 1360 1260 {lab=level4_0}
N 1380 1050 1380 1280 {lab=level4_1}
N 1400 1050 1400 1300 {lab=level4_2}
N 1420 1050 1420 1320 {lab=level34_0}
N 1440 1050 1440 1340 {lab=level34_1}
N 1460 1050 1460 1360 {lab=level34_2}
C {ring_bank.sym} 1760 950 0 0 {name=xbank4}
N 1760 850 1760 830 {lab=ph4}
C {lab_pin.sym} 1760 830 0 1 {name=l168 lab=ph4}
N 1580 910 1560 910 {lab=band0}
C {lab_pin.sym} 1560 910 0 0 {name=l169 lab=band0}
N 1580 930 1560 930 {lab=band1}
C {lab_pin.sym} 1560 930 0 0 {name=l170 lab=band1}
N 1580 950 1560 950 {lab=band2}
C {lab_pin.sym} 1560 950 0 0 {name=l171 lab=band2}
N 1580 970 1560 970 {lab=band3}
C {lab_pin.sym} 1560 970 0 0 {name=l172 lab=band3}
N 1580 990 1560 990 {lab=band4}
C {lab_pin.sym} 1560 990 0 0 {name=l173 lab=band4}
N 1940 950 1960 950 {lab=vss}
C {lab_pin.sym} 1960 950 0 1 {name=l174 lab=vss}
N 1620 1050 1620 1080 {lab=level0}
N 1640 1050 1640 1100 {lab=level1}
N 1660 1050 1660 1120 {lab=level2}
N 1680 1050 1680 1140 {lab=level3}
N 1700 1050 1700 1160 {lab=level4}
N 1720 1050 1720 1180 {lab=level34}
N 1740 1050 1740 1200 {lab=level3_0}
N 1760 1050 1760 1220 {lab=level3_1}
N 1780 1050 1780 1240 {lab=level3_2}
N 1800 1050 1800 1260 {lab=level4_0}
N 1820 1050 1820 1280 {lab=level4_1}
N 1840 1050 1840 1300 {lab=level4_2}
N 1860 1050 1860 1320 {lab=level34_0}
N 1880 1050 1880 1340 {lab=level34_1}
N 1900 1050 1900 1360 {lab=level34_2}
C {ring_bank.sym} 2200 950 0 0 {name=xbank5}
N 2200 850 2200 830 {lab=ph5}
C {lab_pin.sym} 2200 830 0 1 {name=l175 lab=ph5}
N 2020 910 2000 910 {lab=band0}
C {lab_pin.sym} 2000 910 0 0 {name=l176 lab=band0}
N 2020 930 2000 930 {lab=band1}
C {lab_pin.sym} 2000 930 0 0 {name=l177 lab=band1}
N 2020 950 2000 950 {lab=band2}
C {lab_pin.sym} 2000 950 0 0 {name=l178 lab=band2}
N 2020 970 2000 970 {lab=band3}
C {lab_pin.sym} 2000 970 0 0 {name=l179 lab=band3}
N 2020 990 2000 990 {lab=band4}
C {lab_pin.sym} 2000 990 0 0 {name=l180 lab=band4}
N 2380 950 2400 950 {lab=vss}
C {lab_pin.sym} 2400 950 0 1 {name=l181 lab=vss}
N 2060 1050 2060 1080 {lab=level0}
N 2080 1050 2080 1100 {lab=level1}
N 2100 1050 2100 1120 {lab=level2}
N 2120 1050 2120 1140 {lab=level3}
N 2140 1050 2140 1160 {lab=level4}
N 2160 1050 2160 1180 {lab=level34}
N 2180 1050 2180 1200 {lab=level3_0}
N 2200 1050 2200 1220 {lab=level3_1}
N 2220 1050 2220 1240 {lab=level3_2}
N 2240 1050 2240 1260 {lab=level4_0}
N 2260 1050 2260 1280 {lab=level4_1}
N 2280 1050 2280 1300 {lab=level4_2}
N 2300 1050 2300 1320 {lab=level34_0}
N 2320 1050 2320 1340 {lab=level34_1}
N 2340 1050 2340 1360 {lab=level34_2}
C {ring_bank.sym} 2640 950 0 0 {name=xbank6}
N 2640 850 2640 830 {lab=ph6}
C {lab_pin.sym} 2640 830 0 1 {name=l182 lab=ph6}
N 2460 910 2440 910 {lab=band0}
C {lab_pin.sym} 2440 910 0 0 {name=l183 lab=band0}
N 2460 930 2440 930 {lab=band1}
C {lab_pin.sym} 2440 930 0 0 {name=l184 lab=band1}
N 2460 950 2440 950 {lab=band2}
C {lab_pin.sym} 2440 950 0 0 {name=l185 lab=band2}
N 2460 970 2440 970 {lab=band3}
C {lab_pin.sym} 2440 970 0 0 {name=l186 lab=band3}
N 2460 990 2440 990 {lab=band4}
C {lab_pin.sym} 2440 990 0 0 {name=l187 lab=band4}
N 2820 950 2840 950 {lab=vss}
C {lab_pin.sym} 2840 950 0 1 {name=l188 lab=vss}
N 2500 1050 2500 1080 {lab=level0}
N 2520 1050 2520 1100 {lab=level1}
N 2540 1050 2540 1120 {lab=level2}
N 2560 1050 2560 1140 {lab=level3}
N 2580 1050 2580 1160 {lab=level4}
N 2600 1050 2600 1180 {lab=level34}
N 2620 1050 2620 1200 {lab=level3_0}
N 2640 1050 2640 1220 {lab=level3_1}
N 2660 1050 2660 1240 {lab=level3_2}
N 2680 1050 2680 1260 {lab=level4_0}
N 2700 1050 2700 1280 {lab=level4_1}
N 2720 1050 2720 1300 {lab=level4_2}
N 2740 1050 2740 1320 {lab=level34_0}
N 2760 1050 2760 1340 {lab=level34_1}
N 2780 1050 2780 1360 {lab=level34_2}
C {ring_bank.sym} 3080 950 0 0 {name=xbank7}
N 3080 850 3080 830 {lab=ph7}
C {lab_pin.sym} 3080 830 0 1 {name=l189 lab=ph7}
N 2900 910 2880 910 {lab=band0}
C {lab_pin.sym} 2880 910 0 0 {name=l190 lab=band0}
N 2900 930 2880 930 {lab=band1}
C {lab_pin.sym} 2880 930 0 0 {name=l191 lab=band1}
N 2900 950 2880 950 {lab=band2}
C {lab_pin.sym} 2880 950 0 0 {name=l192 lab=band2}
N 2900 970 2880 970 {lab=band3}
C {lab_pin.sym} 2880 970 0 0 {name=l193 lab=band3}
N 2900 990 2880 990 {lab=band4}
C {lab_pin.sym} 2880 990 0 0 {name=l194 lab=band4}
N 3260 950 3280 950 {lab=vss}
C {lab_pin.sym} 3280 950 0 1 {name=l195 lab=vss}
N 2940 1050 2940 1080 {lab=level0}
N 2960 1050 2960 1100 {lab=level1}
N 2980 1050 2980 1120 {lab=level2}
N 3000 1050 3000 1140 {lab=level3}
N 3020 1050 3020 1160 {lab=level4}
N 3040 1050 3040 1180 {lab=level34}
N 3060 1050 3060 1200 {lab=level3_0}
N 3080 1050 3080 1220 {lab=level3_1}
N 3100 1050 3100 1240 {lab=level3_2}
N 3120 1050 3120 1260 {lab=level4_0}
N 3140 1050 3140 1280 {lab=level4_1}
N 3160 1050 3160 1300 {lab=level4_2}
N 3180 1050 3180 1320 {lab=level34_0}
N 3200 1050 3200 1340 {lab=level34_1}
N 3220 1050 3220 1360 {lab=level34_2}
N -140 1080 2940 1080 {lab=level0}
N 2940 1080 3280 1080 {lab=level0}
C {lab_pin.sym} 3280 1080 0 1 {name=l196 lab=level0}
N -120 1100 2960 1100 {lab=level1}
N 2960 1100 3280 1100 {lab=level1}
C {lab_pin.sym} 3280 1100 0 1 {name=l197 lab=level1}
N -100 1120 2980 1120 {lab=level2}
N 2980 1120 3280 1120 {lab=level2}
C {lab_pin.sym} 3280 1120 0 1 {name=l198 lab=level2}
N -80 1140 3000 1140 {lab=level3}
N 3000 1140 3280 1140 {lab=level3}
C {lab_pin.sym} 3280 1140 0 1 {name=l199 lab=level3}
N -60 1160 3020 1160 {lab=level4}
N 3020 1160 3280 1160 {lab=level4}
C {lab_pin.sym} 3280 1160 0 1 {name=l200 lab=level4}
N -40 1180 3040 1180 {lab=level34}
N 3040 1180 3280 1180 {lab=level34}
C {lab_pin.sym} 3280 1180 0 1 {name=l201 lab=level34}
N -20 1200 3060 1200 {lab=level3_0}
N 3060 1200 3280 1200 {lab=level3_0}
C {lab_pin.sym} 3280 1200 0 1 {name=l202 lab=level3_0}
N 0 1220 3080 1220 {lab=level3_1}
N 3080 1220 3280 1220 {lab=level3_1}
C {lab_pin.sym} 3280 1220 0 1 {name=l203 lab=level3_1}
N 20 1240 3100 1240 {lab=level3_2}
N 3100 1240 3280 1240 {lab=level3_2}
C {lab_pin.sym} 3280 1240 0 1 {name=l204 lab=level3_2}
N 40 1260 3120 1260 {lab=level4_0}
N 3120 1260 3280 1260 {lab=level4_0}
C {lab_pin.sym} 3280 1260 0 1 {name=l205 lab=level4_0}
N 60 1280 3140 1280 {lab=level4_1}
N 3140 1280 3280 1280 {lab=level4_1}
C {lab_pin.sym} 3280 1280 0 1 {name=l206 lab=level4_1}
N 80 1300 3160 1300 {lab=level4_2}
N 3160 1300 3280 1300 {lab=level4_2}
C {lab_pin.sym} 3280 1300 0 1 {name=l207 lab=level4_2}
N 100 1320 3180 1320 {lab=level34_0}
N 3180 1320 3280 1320 {lab=level34_0}
C {lab_pin.sym} 3280 1320 0 1 {name=l208 lab=level34_0}
N 120 1340 3200 1340 {lab=level34_1}
N 3200 1340 3280 1340 {lab=level34_1}
C {lab_pin.sym} 3280 1340 0 1 {name=l209 lab=level34_1}
N 140 1360 3220 1360 {lab=level34_2}
N 3220 1360 3280 1360 {lab=level34_2}
C {lab_pin.sym} 3280 1360 0 1 {name=l210 lab=level34_2}
C {bank_level.sym} 0 1500 0 0 {name=xlevel}
N -180 1450 -200 1450 {lab=run}
C {lab_pin.sym} -200 1450 0 0 {name=l211 lab=run}
N -180 1470 -200 1470 {lab=band0}
C {lab_pin.sym} -200 1470 0 0 {name=l212 lab=band0}
N -180 1490 -200 1490 {lab=band1}
C {lab_pin.sym} -200 1490 0 0 {name=l213 lab=band1}
N -180 1510 -200 1510 {lab=band2}
C {lab_pin.sym} -200 1510 0 0 {name=l214 lab=band2}
N -180 1530 -200 1530 {lab=band3}
C {lab_pin.sym} -200 1530 0 0 {name=l215 lab=band3}
N -180 1550 -200 1550 {lab=band4}
C {lab_pin.sym} -200 1550 0 0 {name=l216 lab=band4}
N 180 1460 200 1460 {lab=vdd}
C {lab_pin.sym} 200 1460 0 1 {name=l217 lab=vdd}
N 180 1540 200 1540 {lab=vss}
C {lab_pin.sym} 200 1540 0 1 {name=l218 lab=vss}
T {level lines: each sits at vbank while any bit it follows is clear, and at vss when all are set} 260 1400 0 0 0.25 0.25 {}
T {one segmented band bank a node (ring_bank), no fixed capacitor} -120 800 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_bank: segmented band bank of one ring node} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=band0}
C {ipin.sym} -400 -160 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=band2}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=band3}
C {ipin.sym} -400 -100 0 0 {name=p7 lab=band4}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=node}
T {band3 and band4 pick one of four segments, band0 to band2 add up to seven units} 460 -260 0 0 0.25 0.25 {}
T {whose size grows with the segment, so band steps stay near equal in frequency ratio} 460 -235 0 0 0.25 0.25 {}
T {Every group returns to vss through its own rail and footer, so no decoder is needed.} 460 -200 0 0 0.2 0.2 {}
T {An open rail floats, and its junctions and wire load then sit in series with its caps.} 460 -180 0 0 0.2 0.2 {}
T {They set the top band in place of a fixed cap, and move the segment edges by corner.} 460 -160 0 0 0.2 0.2 {}
T {switches: one 21 nm fin for each 0.9 fF closed, Ron C 5 ps at tt, about 9 ps at ss} 460 -125 0 0 0.2 0.2 {}
T {on a rail the unit switch and the footer share the 5 ps} 460 -105 0 0 0.2 0.2 {}
T {plate0 to plate4 name the nets that band0 to band4 switch straight to vss,} 460 -70 0 0 0.2 0.2 {}
T {because the ring bench's start snapshot sets them} 460 -50 0 0 0.2 0.2 {}
N 0 -20 20 -20 {lab=node}
C {capa.sym} 20 10 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 20 40 0 0 {name=l1 lab=vss}
T {group 0: units of 1.72 fF, each switched straight to vss} 460 0 0 0 0.2 0.2 {}
N 0 0 30 0 {lab=node}
C {capa.sym} 60 0 3 0 {name=Cu0_0 value=\{1.72f*cscale\} m=1}
N 90 0 260 0 {lab=plate0}
C {capa.sym} 130 30 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 60 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 190 0 0 0 {name=l3 lab=plate0}
C {sym/nfet.sym} 240 30 0 0 {name=Nu0_0 model=nmos_lvt nfin=2 l=21n m=1}
N 190 30 220 30 {lab=band0}
C {lab_pin.sym} 190 30 0 0 {name=l4 lab=band0}
N 260 30 290 30 {lab=vss}
C {lab_pin.sym} 290 30 0 1 {name=l5 lab=vss}
N 260 60 260 80 {lab=vss}
C {lab_pin.sym} 260 80 0 1 {name=l6 lab=vss}
N 0 160 30 160 {lab=node}
C {capa.sym} 60 160 3 0 {name=Cu0_1 value=\{3.44f*cscale\} m=1}
N 90 160 260 160 {lab=plate1}
C {capa.sym} 130 190 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 220 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 190 160 0 0 {name=l8 lab=plate1}
C {sym/nfet.sym} 240 190 0 0 {name=Nu0_1 model=nmos_lvt nfin=4 l=21n m=1}
N 190 190 220 190 {lab=band1}
C {lab_pin.sym} 190 190 0 0 {name=l9 lab=band1}
N 260 190 290 190 {lab=vss}
C {lab_pin.sym} 290 190 0 1 {name=l10 lab=vss}
N 260 220 260 240 {lab=vss}
C {lab_pin.sym} 260 240 0 1 {name=l11 lab=vss}
N 0 320 30 320 {lab=node}
C {capa.sym} 60 320 3 0 {name=Cu0_2 value=\{6.88f*cscale\} m=1}
N 90 320 260 320 {lab=plate2}
C {capa.sym} 130 350 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 380 0 0 {name=l12 lab=vss}
C {lab_wire.sym} 190 320 0 0 {name=l13 lab=plate2}
C {sym/nfet.sym} 240 350 0 0 {name=Nu0_2 model=nmos_lvt nfin=8 l=21n m=1}
N 190 350 220 350 {lab=band2}
C {lab_pin.sym} 190 350 0 0 {name=l14 lab=band2}
N 260 350 290 350 {lab=vss}
C {lab_pin.sym} 290 350 0 1 {name=l15 lab=vss}
N 260 380 260 400 {lab=vss}
C {lab_pin.sym} 260 400 0 1 {name=l16 lab=vss}
T {group 3: 9.7 fF segment and 1.09 fF units on a rail footed by band3} 460 480 0 0 0.2 0.2 {}
N 0 480 30 480 {lab=node}
C {capa.sym} 60 480 3 0 {name=Cs3 value=\{9.7f*cscale\} m=1}
N 90 480 340 480 {lab=plate3}
N 0 640 30 640 {lab=node}
C {capa.sym} 60 640 3 0 {name=Cu3_0 value=\{1.09f*cscale\} m=1}
N 90 640 260 640 {lab=unit3_0}
C {capa.sym} 130 670 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 700 0 0 {name=l17 lab=vss}
C {sym/nfet.sym} 240 670 0 0 {name=Nu3_0 model=nmos_lvt nfin=3 l=21n m=1}
N 190 670 220 670 {lab=band0}
C {lab_pin.sym} 190 670 0 0 {name=l18 lab=band0}
N 260 670 290 670 {lab=vss}
C {lab_pin.sym} 290 670 0 1 {name=l19 lab=vss}
N 260 700 340 700 {lab=plate3}
N 0 800 30 800 {lab=node}
C {capa.sym} 60 800 3 0 {name=Cu3_1 value=\{2.18f*cscale\} m=1}
N 90 800 260 800 {lab=unit3_1}
C {capa.sym} 130 830 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 860 0 0 {name=l20 lab=vss}
C {sym/nfet.sym} 240 830 0 0 {name=Nu3_1 model=nmos_lvt nfin=5 l=21n m=1}
N 190 830 220 830 {lab=band1}
C {lab_pin.sym} 190 830 0 0 {name=l21 lab=band1}
N 260 830 290 830 {lab=vss}
C {lab_pin.sym} 290 830 0 1 {name=l22 lab=vss}
N 260 860 340 860 {lab=plate3}
N 0 960 30 960 {lab=node}
C {capa.sym} 60 960 3 0 {name=Cu3_2 value=\{4.36f*cscale\} m=1}
N 90 960 260 960 {lab=unit3_2}
C {capa.sym} 130 990 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 1020 0 0 {name=l23 lab=vss}
C {sym/nfet.sym} 240 990 0 0 {name=Nu3_2 model=nmos_lvt nfin=10 l=21n m=1}
N 190 990 220 990 {lab=band2}
C {lab_pin.sym} 190 990 0 0 {name=l24 lab=band2}
N 260 990 290 990 {lab=vss}
C {lab_pin.sym} 290 990 0 1 {name=l25 lab=vss}
N 260 1020 340 1020 {lab=plate3}
N 340 480 340 1120 {lab=plate3}
N 340 480 400 480 {lab=plate3}
C {capa.sym} 400 510 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 400 540 0 0 {name=l26 lab=vss}
C {lab_wire.sym} 370 480 0 0 {name=l27 lab=plate3}
C {sym/nfet.sym} 320 1150 0 0 {name=Nf3_3 model=nmos_lvt nfin=39 l=21n m=1}
N 270 1150 300 1150 {lab=band3}
C {lab_pin.sym} 270 1150 0 0 {name=l28 lab=band3}
N 340 1150 370 1150 {lab=vss}
C {lab_pin.sym} 370 1150 0 1 {name=l29 lab=vss}
N 340 1180 340 1220 {}
C {lab_pin.sym} 340 1220 0 1 {name=l30 lab=vss}
T {group 4: 39.5 fF segment and 3.03 fF units on a rail footed by band4} 460 1280 0 0 0.2 0.2 {}
T {37.7 fF let band 16 run 0.7 % faster than band 15 at ff} 460 1300 0 0 0.2 0.2 {}
N 0 1280 30 1280 {lab=node}
C {capa.sym} 60 1280 3 0 {name=Cs4 value=\{39.5f*cscale\} m=1}
N 90 1280 340 1280 {lab=plate4}
N 0 1440 30 1440 {lab=node}
C {capa.sym} 60 1440 3 0 {name=Cu4_0 value=\{3.03f*cscale\} m=1}
N 90 1440 260 1440 {lab=unit4_0}
C {capa.sym} 130 1470 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 1500 0 0 {name=l31 lab=vss}
C {sym/nfet.sym} 240 1470 0 0 {name=Nu4_0 model=nmos_lvt nfin=7 l=21n m=1}
N 190 1470 220 1470 {lab=band0}
C {lab_pin.sym} 190 1470 0 0 {name=l32 lab=band0}
N 260 1470 290 1470 {lab=vss}
C {lab_pin.sym} 290 1470 0 1 {name=l33 lab=vss}
N 260 1500 340 1500 {lab=plate4}
N 0 1600 30 1600 {lab=node}
C {capa.sym} 60 1600 3 0 {name=Cu4_1 value=\{6.06f*cscale\} m=1}
N 90 1600 260 1600 {lab=unit4_1}
C {capa.sym} 130 1630 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 1660 0 0 {name=l34 lab=vss}
C {sym/nfet.sym} 240 1630 0 0 {name=Nu4_1 model=nmos_lvt nfin=14 l=21n m=1}
N 190 1630 220 1630 {lab=band1}
C {lab_pin.sym} 190 1630 0 0 {name=l35 lab=band1}
N 260 1630 290 1630 {lab=vss}
C {lab_pin.sym} 290 1630 0 1 {name=l36 lab=vss}
N 260 1660 340 1660 {lab=plate4}
N 0 1760 30 1760 {lab=node}
C {capa.sym} 60 1760 3 0 {name=Cu4_2 value=\{12.12f*cscale\} m=1}
N 90 1760 260 1760 {lab=unit4_2}
C {capa.sym} 130 1790 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 1820 0 0 {name=l37 lab=vss}
C {sym/nfet.sym} 240 1790 0 0 {name=Nu4_2 model=nmos_lvt nfin=27 l=21n m=1}
N 190 1790 220 1790 {lab=band2}
C {lab_pin.sym} 190 1790 0 0 {name=l38 lab=band2}
N 260 1790 290 1790 {lab=vss}
C {lab_pin.sym} 290 1790 0 1 {name=l39 lab=vss}
N 260 1820 340 1820 {lab=plate4}
N 340 1280 340 1920 {lab=plate4}
N 340 1280 400 1280 {lab=plate4}
C {capa.sym} 400 1310 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 400 1340 0 0 {name=l40 lab=vss}
C {lab_wire.sym} 370 1280 0 0 {name=l41 lab=plate4}
C {sym/nfet.sym} 320 1950 0 0 {name=Nf4_4 model=nmos_lvt nfin=135 l=21n m=1}
N 270 1950 300 1950 {lab=band4}
C {lab_pin.sym} 270 1950 0 0 {name=l42 lab=band4}
N 340 1950 370 1950 {lab=vss}
C {lab_pin.sym} 370 1950 0 1 {name=l43 lab=vss}
N 340 1980 340 2020 {}
C {lab_pin.sym} 340 2020 0 1 {name=l44 lab=vss}
T {group 34: 26.9 fF segment and 0.18 fF units, footed by band3 and band4 in series} 460 2080 0 0 0.2 0.2 {}
T {each footer gets a quarter of the 5 ps, so 126 fins} 460 2100 0 0 0.2 0.2 {}
N 0 2080 30 2080 {lab=node}
C {capa.sym} 60 2080 3 0 {name=Cs34 value=\{26.9f*cscale\} m=1}
N 90 2080 340 2080 {lab=rail34}
N 0 2240 30 2240 {lab=node}
C {capa.sym} 60 2240 3 0 {name=Cu34_0 value=\{0.18f*cscale\} m=1}
N 90 2240 260 2240 {lab=unit34_0}
C {capa.sym} 130 2270 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 2300 0 0 {name=l45 lab=vss}
C {sym/nfet.sym} 240 2270 0 0 {name=Nu34_0 model=nmos_lvt nfin=1 l=21n m=1}
N 190 2270 220 2270 {lab=band0}
C {lab_pin.sym} 190 2270 0 0 {name=l46 lab=band0}
N 260 2270 290 2270 {lab=vss}
C {lab_pin.sym} 290 2270 0 1 {name=l47 lab=vss}
N 260 2300 340 2300 {lab=rail34}
N 0 2400 30 2400 {lab=node}
C {capa.sym} 60 2400 3 0 {name=Cu34_1 value=\{0.36f*cscale\} m=1}
N 90 2400 260 2400 {lab=unit34_1}
C {capa.sym} 130 2430 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 2460 0 0 {name=l48 lab=vss}
C {sym/nfet.sym} 240 2430 0 0 {name=Nu34_1 model=nmos_lvt nfin=1 l=21n m=1}
N 190 2430 220 2430 {lab=band1}
C {lab_pin.sym} 190 2430 0 0 {name=l49 lab=band1}
N 260 2430 290 2430 {lab=vss}
C {lab_pin.sym} 290 2430 0 1 {name=l50 lab=vss}
N 260 2460 340 2460 {lab=rail34}
N 0 2560 30 2560 {lab=node}
C {capa.sym} 60 2560 3 0 {name=Cu34_2 value=\{0.72f*cscale\} m=1}
N 90 2560 260 2560 {lab=unit34_2}
C {capa.sym} 130 2590 0 0 {name=Cw15 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 130 2620 0 0 {name=l51 lab=vss}
C {sym/nfet.sym} 240 2590 0 0 {name=Nu34_2 model=nmos_lvt nfin=2 l=21n m=1}
N 190 2590 220 2590 {lab=band2}
C {lab_pin.sym} 190 2590 0 0 {name=l52 lab=band2}
N 260 2590 290 2590 {lab=vss}
C {lab_pin.sym} 290 2590 0 1 {name=l53 lab=vss}
N 260 2620 340 2620 {lab=rail34}
N 340 2080 340 2720 {lab=rail34}
N 340 2080 400 2080 {lab=rail34}
C {capa.sym} 400 2110 0 0 {name=Cw16 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 400 2140 0 0 {name=l54 lab=vss}
C {lab_wire.sym} 370 2080 0 0 {name=l55 lab=rail34}
C {sym/nfet.sym} 320 2750 0 0 {name=Nf34_3 model=nmos_lvt nfin=126 l=21n m=1}
N 270 2750 300 2750 {lab=band3}
C {lab_pin.sym} 270 2750 0 0 {name=l56 lab=band3}
N 340 2750 370 2750 {lab=vss}
C {lab_pin.sym} 370 2750 0 1 {name=l57 lab=vss}
N 340 2780 340 2820 {}
N 340 2800 400 2800 {lab=foot34}
C {capa.sym} 400 2830 0 0 {name=Cw17 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 400 2860 0 0 {name=l58 lab=vss}
C {sym/nfet.sym} 320 2850 0 0 {name=Nf34_4 model=nmos_lvt nfin=126 l=21n m=1}
N 270 2850 300 2850 {lab=band4}
C {lab_pin.sym} 270 2850 0 0 {name=l59 lab=band4}
N 340 2850 370 2850 {lab=vss}
C {lab_pin.sym} 370 2850 0 1 {name=l60 lab=vss}
N 340 2880 340 2920 {}
C {lab_pin.sym} 340 2920 0 1 {name=l61 lab=vss}
N 0 -80 0 2560 {lab=node}
C {ipin.sym} -400 160 0 0 {name=p20 lab=level0}
C {ipin.sym} -400 180 0 0 {name=p21 lab=level1}
C {ipin.sym} -400 200 0 0 {name=p22 lab=level2}
C {ipin.sym} -400 220 0 0 {name=p23 lab=level3}
C {ipin.sym} -400 240 0 0 {name=p24 lab=level4}
C {ipin.sym} -400 260 0 0 {name=p25 lab=level34}
C {ipin.sym} -400 280 0 0 {name=p26 lab=level3_0}
C {ipin.sym} -400 300 0 0 {name=p27 lab=level3_1}
C {ipin.sym} -400 320 0 0 {name=p28 lab=level3_2}
C {ipin.sym} -400 340 0 0 {name=p29 lab=level4_0}
C {ipin.sym} -400 360 0 0 {name=p30 lab=level4_1}
C {ipin.sym} -400 380 0 0 {name=p31 lab=level4_2}
C {ipin.sym} -400 400 0 0 {name=p32 lab=level34_0}
C {ipin.sym} -400 420 0 0 {name=p33 lab=level34_1}
C {ipin.sym} -400 440 0 0 {name=p34 lab=level34_2}
T {hold resistors: each node behind an off switch returns through one to its level line, which sits at} -400 -560 0 0 0.2 0.2 {}
T {vbank (0.47 vdd) while the switch is off. About 1 ns with the node's own capacitance, so a start, a band} -400 -540 0 0 0.2 0.2 {}
T {change or a wake settles well within 20 ns, and 12 to 22 times the unit's reactance at 4 GHz} -400 -520 0 0 0.2 0.2 {}
C {res.sym} 160 -30 0 0 {name=Rh0_0 value=\{500k*rscale\} m=1}
N 160 -60 180 -60 {lab=level0}
C {lab_pin.sym} 180 -60 0 1 {name=lhRh0_0 lab=level0}
C {res.sym} 160 130 0 0 {name=Rh0_1 value=\{260k*rscale\} m=1}
N 160 100 180 100 {lab=level1}
C {lab_pin.sym} 180 100 0 1 {name=lhRh0_1 lab=level1}
C {res.sym} 160 290 0 0 {name=Rh0_2 value=\{130k*rscale\} m=1}
N 160 260 180 260 {lab=level2}
C {lab_pin.sym} 180 260 0 1 {name=lhRh0_2 lab=level2}
C {res.sym} 160 610 0 0 {name=Rh3_0 value=\{690k*rscale\} m=1}
N 160 580 180 580 {lab=level3_0}
C {lab_pin.sym} 180 580 0 1 {name=lhRh3_0 lab=level3_0}
C {res.sym} 160 770 0 0 {name=Rh3_1 value=\{380k*rscale\} m=1}
N 160 740 180 740 {lab=level3_1}
C {lab_pin.sym} 180 740 0 1 {name=lhRh3_1 lab=level3_1}
C {res.sym} 160 930 0 0 {name=Rh3_2 value=\{200k*rscale\} m=1}
N 160 900 180 900 {lab=level3_2}
C {lab_pin.sym} 180 900 0 1 {name=lhRh3_2 lab=level3_2}
C {res.sym} 160 1410 0 0 {name=Rh4_0 value=\{280k*rscale\} m=1}
N 160 1380 180 1380 {lab=level4_0}
C {lab_pin.sym} 180 1380 0 1 {name=lhRh4_0 lab=level4_0}
C {res.sym} 160 1570 0 0 {name=Rh4_1 value=\{140k*rscale\} m=1}
N 160 1540 180 1540 {lab=level4_1}
C {lab_pin.sym} 180 1540 0 1 {name=lhRh4_1 lab=level4_1}
C {res.sym} 160 1730 0 0 {name=Rh4_2 value=\{73k*rscale\} m=1}
N 160 1700 180 1700 {lab=level4_2}
C {lab_pin.sym} 180 1700 0 1 {name=lhRh4_2 lab=level4_2}
C {res.sym} 160 2210 0 0 {name=Rh34_0 value=\{2.6Meg*rscale\} m=1}
N 160 2180 180 2180 {lab=level34_0}
C {lab_pin.sym} 180 2180 0 1 {name=lhRh34_0 lab=level34_0}
C {res.sym} 160 2370 0 0 {name=Rh34_1 value=\{1.8Meg*rscale\} m=1}
N 160 2340 180 2340 {lab=level34_1}
C {lab_pin.sym} 180 2340 0 1 {name=lhRh34_1 lab=level34_1}
C {res.sym} 160 2530 0 0 {name=Rh34_2 value=\{1Meg*rscale\} m=1}
N 160 2500 180 2500 {lab=level34_2}
C {lab_pin.sym} 180 2500 0 1 {name=lhRh34_2 lab=level34_2}
N 400 480 480 480 {}
C {res.sym} 480 450 0 0 {name=Rh3 value=\{78k*rscale\} m=1}
N 480 420 500 420 {lab=level3}
C {lab_pin.sym} 500 420 0 1 {name=lhRh3 lab=level3}
N 400 1280 480 1280 {}
C {res.sym} 480 1250 0 0 {name=Rh4 value=\{20k*rscale\} m=1}
N 480 1220 500 1220 {lab=level4}
C {lab_pin.sym} 500 1220 0 1 {name=lhRh4 lab=level4}
N 400 2080 480 2080 {}
C {res.sym} 480 2050 0 0 {name=Rh34 value=\{30k*rscale\} m=1}
N 480 2020 500 2020 {lab=level34}
C {lab_pin.sym} 500 2020 0 1 {name=lhRh34 lab=level34}
N 400 2800 480 2800 {lab=foot34}
C {res.sym} 480 2770 0 0 {name=Rh34_4 value=\{82k*rscale\} m=1}
N 480 2740 500 2740 {lab=level4}
C {lab_pin.sym} 500 2740 0 1 {name=lhRh34_4 lab=level4}
C {lab_wire.sym} 190 640 0 0 {name=lu3_0 lab=unit3_0}
C {lab_wire.sym} 190 800 0 0 {name=lu3_1 lab=unit3_1}
C {lab_wire.sym} 190 960 0 0 {name=lu3_2 lab=unit3_2}
C {lab_wire.sym} 190 1440 0 0 {name=lu4_0 lab=unit4_0}
C {lab_wire.sym} 190 1600 0 0 {name=lu4_1 lab=unit4_1}
C {lab_wire.sym} 190 1760 0 0 {name=lu4_2 lab=unit4_2}
C {lab_wire.sym} 190 2240 0 0 {name=lu34_0 lab=unit34_0}
C {lab_wire.sym} 190 2400 0 0 {name=lu34_1 lab=unit34_1}
C {lab_wire.sym} 190 2560 0 0 {name=lu34_2 lab=unit34_2}
C {lab_wire.sym} 370 2800 0 0 {name=lfoot34 lab=foot34}
T {unit3_0 to unit34_2 name the unit nets on the segment rails, and foot34 the middle of the footer stack,} 460 -30 0 0 0.2 0.2 {}
T {so that the ring bench's snapshot can start them at the held level} 460 -10 0 0 0.2 0.2 {}

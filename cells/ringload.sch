v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=en}
T {ringload: dummy loads that give all eight ring nodes the loop's gate and wire load} -400 -420 0 0 0.3 0.3 {}
T {drawn by cells/draw_ringload.py} -400 -390 0 0 0.25 0.25 {}
T {clkbuf input dummy on the even nodes} -400 60 0 0 0.25 0.25 {}
T {24 + 24 fins: the clkbuf's eight 3-fin first stages} -400 90 0 0 0.2 0.2 {}
T {60 + 48 fins, gates only: its six drivers' input, so the first stage's Miller load matches} -400 115 0 0 0.2 0.2 {}
T {sampler input dummy where no sampler sits} -400 300 0 0 0.25 0.25 {}
T {6 fF, 200 k, 4 + 4 fins, 64-fin footer, 24 + 24 fins of gate:} -400 330 0 0 0.2 0.2 {}
T {a copy of one sampler input, footed by en for standby} -400 355 0 0 0.2 0.2 {}
T {small gates: divider input 1 + 2, slip inverter 1 + 8,} -400 700 0 0 0.2 0.2 {}
T {flip-flop data pin 3 + 3 fins; each node is topped up to 5 + 13} -400 725 0 0 0.2 0.2 {}
T {ph0 carries the slip inverter (dummy 4 + 5), ph2 the divider and} -400 750 0 0 0.2 0.2 {}
T {data pin (dummy 1 + 8), the rest none (dummy 5 + 13)} -400 775 0 0 0.2 0.2 {}
T {Every dummy ends in gates with drains on their rails: a driven node} -400 810 0 0 0.2 0.2 {}
T {with only wire load stalled the time step at 0.15 fF} -400 835 0 0 0.2 0.2 {}
C {ipin.sym} 0 -20 0 0 {name=p4 lab=ph0}
N 0 -20 0 850 {lab=ph0}
N 0 150 100 150 {lab=ph0}
C {sym/pfet.sym} 120 100 2 1 {name=Nci0p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 120 200 0 0 {name=Nci0n model=nmos_lvt nfin=24 l=21n}
N 100 100 100 200 {lab=ph0}
N 140 130 140 170 {lab=cm0}
N 140 150 260 150 {lab=cm0}
N 140 70 140 50 {lab=vdd}
C {lab_pin.sym} 140 50 0 1 {name=l1 lab=vdd}
N 140 100 170 100 {lab=vdd}
C {lab_pin.sym} 170 100 0 1 {name=l2 lab=vdd}
N 140 200 170 200 {lab=vss}
C {lab_pin.sym} 170 200 0 1 {name=l3 lab=vss}
N 140 230 140 250 {lab=vss}
C {lab_pin.sym} 140 250 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 190 150 0 0 {name=l5 lab=cm0}
C {capa.sym} 230 180 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 230 210 0 0 {name=l6 lab=vss}
C {sym/pfet.sym} 280 100 2 1 {name=Ncd0p model=pmos_lvt nfin=60 l=21n}
C {sym/nfet.sym} 280 200 0 0 {name=Ncd0n model=nmos_lvt nfin=48 l=21n}
N 260 100 260 200 {lab=cm0}
N 300 130 300 70 {lab=vdd}
N 300 170 300 230 {lab=vss}
N 300 70 300 50 {lab=vdd}
C {lab_pin.sym} 300 50 0 1 {name=l7 lab=vdd}
N 300 100 330 100 {lab=vdd}
C {lab_pin.sym} 330 100 0 1 {name=l8 lab=vdd}
N 300 200 330 200 {lab=vss}
C {lab_pin.sym} 330 200 0 1 {name=l9 lab=vss}
N 300 230 300 250 {lab=vss}
C {lab_pin.sym} 300 250 0 1 {name=l10 lab=vss}
N 0 850 100 850 {lab=ph0}
C {sym/pfet.sym} 120 800 2 1 {name=Ng0p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 120 900 0 0 {name=Ng0n model=nmos_lvt nfin=5 l=21n}
N 100 800 100 900 {lab=ph0}
N 140 830 140 770 {lab=vdd}
N 140 870 140 930 {lab=vss}
N 140 770 140 750 {lab=vdd}
C {lab_pin.sym} 140 750 0 1 {name=l11 lab=vdd}
N 140 800 170 800 {lab=vdd}
C {lab_pin.sym} 170 800 0 1 {name=l12 lab=vdd}
N 140 900 170 900 {lab=vss}
C {lab_pin.sym} 170 900 0 1 {name=l13 lab=vss}
N 140 930 140 950 {lab=vss}
C {lab_pin.sym} 140 950 0 1 {name=l14 lab=vss}
C {ipin.sym} 600 -20 0 0 {name=p5 lab=ph1}
N 600 -20 600 850 {lab=ph1}
N 600 450 630 450 {lab=ph1}
C {capa.sym} 660 450 3 0 {name=Csc1 value=\{6f*cscale\} m=1}
N 690 450 760 450 {lab=sc1}
C {lab_wire.sym} 700 450 0 0 {name=l15 lab=sc1}
C {capa.sym} 740 480 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 740 510 0 0 {name=l16 lab=vss}
N 720 450 720 300 {lab=sc1}
N 720 300 770 300 {lab=sc1}
C {res.sym} 800 300 3 0 {name=Rsf1 value=\{200k*rscale\} m=1}
N 830 300 860 300 {lab=sm1}
N 860 300 860 450 {lab=sm1}
C {sym/pfet.sym} 780 400 2 1 {name=Nsa1p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 780 500 0 0 {name=Nsa1n model=nmos_lvt nfin=4 l=21n}
N 760 400 760 500 {lab=sc1}
N 800 430 800 470 {lab=sm1}
N 800 450 930 450 {lab=sm1}
N 800 370 800 350 {lab=vdd}
C {lab_pin.sym} 800 350 0 1 {name=l17 lab=vdd}
N 800 400 830 400 {lab=vdd}
C {lab_pin.sym} 830 400 0 1 {name=l18 lab=vdd}
N 800 500 830 500 {lab=vss}
C {lab_pin.sym} 830 500 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 890 450 0 0 {name=l20 lab=sm1}
C {capa.sym} 910 480 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 910 510 0 0 {name=l21 lab=vss}
N 800 530 800 580 {lab=sf1}
N 800 555 850 555 {lab=sf1}
C {lab_wire.sym} 830 555 0 0 {name=l22 lab=sf1}
C {capa.sym} 850 585 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 850 615 0 0 {name=l23 lab=vss}
C {sym/nfet.sym} 780 610 0 0 {name=Nsf1 model=nmos_lvt nfin=64 l=21n}
N 730 610 760 610 {lab=en}
C {lab_pin.sym} 730 610 0 0 {name=l24 lab=en}
N 800 610 820 610 {lab=vss}
C {lab_pin.sym} 820 610 0 1 {name=l25 lab=vss}
N 800 640 800 660 {lab=vss}
C {lab_pin.sym} 800 660 0 1 {name=l26 lab=vss}
C {sym/pfet.sym} 950 400 2 1 {name=Nsd1p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 950 500 0 0 {name=Nsd1n model=nmos_lvt nfin=24 l=21n}
N 930 400 930 500 {lab=sm1}
N 970 430 970 370 {lab=vdd}
N 970 470 970 530 {lab=vss}
N 970 370 970 350 {lab=vdd}
C {lab_pin.sym} 970 350 0 1 {name=l27 lab=vdd}
N 970 400 1000 400 {lab=vdd}
C {lab_pin.sym} 1000 400 0 1 {name=l28 lab=vdd}
N 970 500 1000 500 {lab=vss}
C {lab_pin.sym} 1000 500 0 1 {name=l29 lab=vss}
N 970 530 970 550 {lab=vss}
C {lab_pin.sym} 970 550 0 1 {name=l30 lab=vss}
N 600 850 700 850 {lab=ph1}
C {sym/pfet.sym} 720 800 2 1 {name=Ng1p model=pmos_lvt nfin=5 l=21n}
C {sym/nfet.sym} 720 900 0 0 {name=Ng1n model=nmos_lvt nfin=13 l=21n}
N 700 800 700 900 {lab=ph1}
N 740 830 740 770 {lab=vdd}
N 740 870 740 930 {lab=vss}
N 740 770 740 750 {lab=vdd}
C {lab_pin.sym} 740 750 0 1 {name=l31 lab=vdd}
N 740 800 770 800 {lab=vdd}
C {lab_pin.sym} 770 800 0 1 {name=l32 lab=vdd}
N 740 900 770 900 {lab=vss}
C {lab_pin.sym} 770 900 0 1 {name=l33 lab=vss}
N 740 930 740 950 {lab=vss}
C {lab_pin.sym} 740 950 0 1 {name=l34 lab=vss}
C {ipin.sym} 1200 -20 0 0 {name=p6 lab=ph2}
N 1200 -20 1200 850 {lab=ph2}
N 1200 150 1300 150 {lab=ph2}
C {sym/pfet.sym} 1320 100 2 1 {name=Nci2p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 1320 200 0 0 {name=Nci2n model=nmos_lvt nfin=24 l=21n}
N 1300 100 1300 200 {lab=ph2}
N 1340 130 1340 170 {lab=cm2}
N 1340 150 1460 150 {lab=cm2}
N 1340 70 1340 50 {lab=vdd}
C {lab_pin.sym} 1340 50 0 1 {name=l35 lab=vdd}
N 1340 100 1370 100 {lab=vdd}
C {lab_pin.sym} 1370 100 0 1 {name=l36 lab=vdd}
N 1340 200 1370 200 {lab=vss}
C {lab_pin.sym} 1370 200 0 1 {name=l37 lab=vss}
N 1340 230 1340 250 {lab=vss}
C {lab_pin.sym} 1340 250 0 1 {name=l38 lab=vss}
C {lab_wire.sym} 1390 150 0 0 {name=l39 lab=cm2}
C {capa.sym} 1430 180 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1430 210 0 0 {name=l40 lab=vss}
C {sym/pfet.sym} 1480 100 2 1 {name=Ncd2p model=pmos_lvt nfin=60 l=21n}
C {sym/nfet.sym} 1480 200 0 0 {name=Ncd2n model=nmos_lvt nfin=48 l=21n}
N 1460 100 1460 200 {lab=cm2}
N 1500 130 1500 70 {lab=vdd}
N 1500 170 1500 230 {lab=vss}
N 1500 70 1500 50 {lab=vdd}
C {lab_pin.sym} 1500 50 0 1 {name=l41 lab=vdd}
N 1500 100 1530 100 {lab=vdd}
C {lab_pin.sym} 1530 100 0 1 {name=l42 lab=vdd}
N 1500 200 1530 200 {lab=vss}
C {lab_pin.sym} 1530 200 0 1 {name=l43 lab=vss}
N 1500 230 1500 250 {lab=vss}
C {lab_pin.sym} 1500 250 0 1 {name=l44 lab=vss}
N 1200 450 1230 450 {lab=ph2}
C {capa.sym} 1260 450 3 0 {name=Csc2 value=\{6f*cscale\} m=1}
N 1290 450 1360 450 {lab=sc2}
C {lab_wire.sym} 1300 450 0 0 {name=l45 lab=sc2}
C {capa.sym} 1340 480 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1340 510 0 0 {name=l46 lab=vss}
N 1320 450 1320 300 {lab=sc2}
N 1320 300 1370 300 {lab=sc2}
C {res.sym} 1400 300 3 0 {name=Rsf2 value=\{200k*rscale\} m=1}
N 1430 300 1460 300 {lab=sm2}
N 1460 300 1460 450 {lab=sm2}
C {sym/pfet.sym} 1380 400 2 1 {name=Nsa2p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 1380 500 0 0 {name=Nsa2n model=nmos_lvt nfin=4 l=21n}
N 1360 400 1360 500 {lab=sc2}
N 1400 430 1400 470 {lab=sm2}
N 1400 450 1530 450 {lab=sm2}
N 1400 370 1400 350 {lab=vdd}
C {lab_pin.sym} 1400 350 0 1 {name=l47 lab=vdd}
N 1400 400 1430 400 {lab=vdd}
C {lab_pin.sym} 1430 400 0 1 {name=l48 lab=vdd}
N 1400 500 1430 500 {lab=vss}
C {lab_pin.sym} 1430 500 0 1 {name=l49 lab=vss}
C {lab_wire.sym} 1490 450 0 0 {name=l50 lab=sm2}
C {capa.sym} 1510 480 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1510 510 0 0 {name=l51 lab=vss}
N 1400 530 1400 580 {lab=sf2}
N 1400 555 1450 555 {lab=sf2}
C {lab_wire.sym} 1430 555 0 0 {name=l52 lab=sf2}
C {capa.sym} 1450 585 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1450 615 0 0 {name=l53 lab=vss}
C {sym/nfet.sym} 1380 610 0 0 {name=Nsf2 model=nmos_lvt nfin=64 l=21n}
N 1330 610 1360 610 {lab=en}
C {lab_pin.sym} 1330 610 0 0 {name=l54 lab=en}
N 1400 610 1420 610 {lab=vss}
C {lab_pin.sym} 1420 610 0 1 {name=l55 lab=vss}
N 1400 640 1400 660 {lab=vss}
C {lab_pin.sym} 1400 660 0 1 {name=l56 lab=vss}
C {sym/pfet.sym} 1550 400 2 1 {name=Nsd2p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 1550 500 0 0 {name=Nsd2n model=nmos_lvt nfin=24 l=21n}
N 1530 400 1530 500 {lab=sm2}
N 1570 430 1570 370 {lab=vdd}
N 1570 470 1570 530 {lab=vss}
N 1570 370 1570 350 {lab=vdd}
C {lab_pin.sym} 1570 350 0 1 {name=l57 lab=vdd}
N 1570 400 1600 400 {lab=vdd}
C {lab_pin.sym} 1600 400 0 1 {name=l58 lab=vdd}
N 1570 500 1600 500 {lab=vss}
C {lab_pin.sym} 1600 500 0 1 {name=l59 lab=vss}
N 1570 530 1570 550 {lab=vss}
C {lab_pin.sym} 1570 550 0 1 {name=l60 lab=vss}
N 1200 850 1300 850 {lab=ph2}
C {sym/pfet.sym} 1320 800 2 1 {name=Ng2p model=pmos_lvt nfin=1 l=21n}
C {sym/nfet.sym} 1320 900 0 0 {name=Ng2n model=nmos_lvt nfin=8 l=21n}
N 1300 800 1300 900 {lab=ph2}
N 1340 830 1340 770 {lab=vdd}
N 1340 870 1340 930 {lab=vss}
N 1340 770 1340 750 {lab=vdd}
C {lab_pin.sym} 1340 750 0 1 {name=l61 lab=vdd}
N 1340 800 1370 800 {lab=vdd}
C {lab_pin.sym} 1370 800 0 1 {name=l62 lab=vdd}
N 1340 900 1370 900 {lab=vss}
C {lab_pin.sym} 1370 900 0 1 {name=l63 lab=vss}
N 1340 930 1340 950 {lab=vss}
C {lab_pin.sym} 1340 950 0 1 {name=l64 lab=vss}
C {ipin.sym} 1800 -20 0 0 {name=p7 lab=ph3}
N 1800 -20 1800 850 {lab=ph3}
N 1800 450 1830 450 {lab=ph3}
C {capa.sym} 1860 450 3 0 {name=Csc3 value=\{6f*cscale\} m=1}
N 1890 450 1960 450 {lab=sc3}
C {lab_wire.sym} 1900 450 0 0 {name=l65 lab=sc3}
C {capa.sym} 1940 480 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1940 510 0 0 {name=l66 lab=vss}
N 1920 450 1920 300 {lab=sc3}
N 1920 300 1970 300 {lab=sc3}
C {res.sym} 2000 300 3 0 {name=Rsf3 value=\{200k*rscale\} m=1}
N 2030 300 2060 300 {lab=sm3}
N 2060 300 2060 450 {lab=sm3}
C {sym/pfet.sym} 1980 400 2 1 {name=Nsa3p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 1980 500 0 0 {name=Nsa3n model=nmos_lvt nfin=4 l=21n}
N 1960 400 1960 500 {lab=sc3}
N 2000 430 2000 470 {lab=sm3}
N 2000 450 2130 450 {lab=sm3}
N 2000 370 2000 350 {lab=vdd}
C {lab_pin.sym} 2000 350 0 1 {name=l67 lab=vdd}
N 2000 400 2030 400 {lab=vdd}
C {lab_pin.sym} 2030 400 0 1 {name=l68 lab=vdd}
N 2000 500 2030 500 {lab=vss}
C {lab_pin.sym} 2030 500 0 1 {name=l69 lab=vss}
C {lab_wire.sym} 2090 450 0 0 {name=l70 lab=sm3}
C {capa.sym} 2110 480 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2110 510 0 0 {name=l71 lab=vss}
N 2000 530 2000 580 {lab=sf3}
N 2000 555 2050 555 {lab=sf3}
C {lab_wire.sym} 2030 555 0 0 {name=l72 lab=sf3}
C {capa.sym} 2050 585 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2050 615 0 0 {name=l73 lab=vss}
C {sym/nfet.sym} 1980 610 0 0 {name=Nsf3 model=nmos_lvt nfin=64 l=21n}
N 1930 610 1960 610 {lab=en}
C {lab_pin.sym} 1930 610 0 0 {name=l74 lab=en}
N 2000 610 2020 610 {lab=vss}
C {lab_pin.sym} 2020 610 0 1 {name=l75 lab=vss}
N 2000 640 2000 660 {lab=vss}
C {lab_pin.sym} 2000 660 0 1 {name=l76 lab=vss}
C {sym/pfet.sym} 2150 400 2 1 {name=Nsd3p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 2150 500 0 0 {name=Nsd3n model=nmos_lvt nfin=24 l=21n}
N 2130 400 2130 500 {lab=sm3}
N 2170 430 2170 370 {lab=vdd}
N 2170 470 2170 530 {lab=vss}
N 2170 370 2170 350 {lab=vdd}
C {lab_pin.sym} 2170 350 0 1 {name=l77 lab=vdd}
N 2170 400 2200 400 {lab=vdd}
C {lab_pin.sym} 2200 400 0 1 {name=l78 lab=vdd}
N 2170 500 2200 500 {lab=vss}
C {lab_pin.sym} 2200 500 0 1 {name=l79 lab=vss}
N 2170 530 2170 550 {lab=vss}
C {lab_pin.sym} 2170 550 0 1 {name=l80 lab=vss}
N 1800 850 1900 850 {lab=ph3}
C {sym/pfet.sym} 1920 800 2 1 {name=Ng3p model=pmos_lvt nfin=5 l=21n}
C {sym/nfet.sym} 1920 900 0 0 {name=Ng3n model=nmos_lvt nfin=13 l=21n}
N 1900 800 1900 900 {lab=ph3}
N 1940 830 1940 770 {lab=vdd}
N 1940 870 1940 930 {lab=vss}
N 1940 770 1940 750 {lab=vdd}
C {lab_pin.sym} 1940 750 0 1 {name=l81 lab=vdd}
N 1940 800 1970 800 {lab=vdd}
C {lab_pin.sym} 1970 800 0 1 {name=l82 lab=vdd}
N 1940 900 1970 900 {lab=vss}
C {lab_pin.sym} 1970 900 0 1 {name=l83 lab=vss}
N 1940 930 1940 950 {lab=vss}
C {lab_pin.sym} 1940 950 0 1 {name=l84 lab=vss}
C {ipin.sym} 2400 -20 0 0 {name=p8 lab=ph4}
N 2400 -20 2400 850 {lab=ph4}
N 2400 150 2500 150 {lab=ph4}
C {sym/pfet.sym} 2520 100 2 1 {name=Nci4p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 2520 200 0 0 {name=Nci4n model=nmos_lvt nfin=24 l=21n}
N 2500 100 2500 200 {lab=ph4}
N 2540 130 2540 170 {lab=cm4}
N 2540 150 2660 150 {lab=cm4}
N 2540 70 2540 50 {lab=vdd}
C {lab_pin.sym} 2540 50 0 1 {name=l85 lab=vdd}
N 2540 100 2570 100 {lab=vdd}
C {lab_pin.sym} 2570 100 0 1 {name=l86 lab=vdd}
N 2540 200 2570 200 {lab=vss}
C {lab_pin.sym} 2570 200 0 1 {name=l87 lab=vss}
N 2540 230 2540 250 {lab=vss}
C {lab_pin.sym} 2540 250 0 1 {name=l88 lab=vss}
C {lab_wire.sym} 2590 150 0 0 {name=l89 lab=cm4}
C {capa.sym} 2630 180 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2630 210 0 0 {name=l90 lab=vss}
C {sym/pfet.sym} 2680 100 2 1 {name=Ncd4p model=pmos_lvt nfin=60 l=21n}
C {sym/nfet.sym} 2680 200 0 0 {name=Ncd4n model=nmos_lvt nfin=48 l=21n}
N 2660 100 2660 200 {lab=cm4}
N 2700 130 2700 70 {lab=vdd}
N 2700 170 2700 230 {lab=vss}
N 2700 70 2700 50 {lab=vdd}
C {lab_pin.sym} 2700 50 0 1 {name=l91 lab=vdd}
N 2700 100 2730 100 {lab=vdd}
C {lab_pin.sym} 2730 100 0 1 {name=l92 lab=vdd}
N 2700 200 2730 200 {lab=vss}
C {lab_pin.sym} 2730 200 0 1 {name=l93 lab=vss}
N 2700 230 2700 250 {lab=vss}
C {lab_pin.sym} 2700 250 0 1 {name=l94 lab=vss}
N 2400 850 2500 850 {lab=ph4}
C {sym/pfet.sym} 2520 800 2 1 {name=Ng4p model=pmos_lvt nfin=5 l=21n}
C {sym/nfet.sym} 2520 900 0 0 {name=Ng4n model=nmos_lvt nfin=13 l=21n}
N 2500 800 2500 900 {lab=ph4}
N 2540 830 2540 770 {lab=vdd}
N 2540 870 2540 930 {lab=vss}
N 2540 770 2540 750 {lab=vdd}
C {lab_pin.sym} 2540 750 0 1 {name=l95 lab=vdd}
N 2540 800 2570 800 {lab=vdd}
C {lab_pin.sym} 2570 800 0 1 {name=l96 lab=vdd}
N 2540 900 2570 900 {lab=vss}
C {lab_pin.sym} 2570 900 0 1 {name=l97 lab=vss}
N 2540 930 2540 950 {lab=vss}
C {lab_pin.sym} 2540 950 0 1 {name=l98 lab=vss}
C {ipin.sym} 3000 -20 0 0 {name=p9 lab=ph5}
N 3000 -20 3000 850 {lab=ph5}
N 3000 450 3030 450 {lab=ph5}
C {capa.sym} 3060 450 3 0 {name=Csc5 value=\{6f*cscale\} m=1}
N 3090 450 3160 450 {lab=sc5}
C {lab_wire.sym} 3100 450 0 0 {name=l99 lab=sc5}
C {capa.sym} 3140 480 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 3140 510 0 0 {name=l100 lab=vss}
N 3120 450 3120 300 {lab=sc5}
N 3120 300 3170 300 {lab=sc5}
C {res.sym} 3200 300 3 0 {name=Rsf5 value=\{200k*rscale\} m=1}
N 3230 300 3260 300 {lab=sm5}
N 3260 300 3260 450 {lab=sm5}
C {sym/pfet.sym} 3180 400 2 1 {name=Nsa5p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 3180 500 0 0 {name=Nsa5n model=nmos_lvt nfin=4 l=21n}
N 3160 400 3160 500 {lab=sc5}
N 3200 430 3200 470 {lab=sm5}
N 3200 450 3330 450 {lab=sm5}
N 3200 370 3200 350 {lab=vdd}
C {lab_pin.sym} 3200 350 0 1 {name=l101 lab=vdd}
N 3200 400 3230 400 {lab=vdd}
C {lab_pin.sym} 3230 400 0 1 {name=l102 lab=vdd}
N 3200 500 3230 500 {lab=vss}
C {lab_pin.sym} 3230 500 0 1 {name=l103 lab=vss}
C {lab_wire.sym} 3290 450 0 0 {name=l104 lab=sm5}
C {capa.sym} 3310 480 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 3310 510 0 0 {name=l105 lab=vss}
N 3200 530 3200 580 {lab=sf5}
N 3200 555 3250 555 {lab=sf5}
C {lab_wire.sym} 3230 555 0 0 {name=l106 lab=sf5}
C {capa.sym} 3250 585 0 0 {name=Cw15 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 3250 615 0 0 {name=l107 lab=vss}
C {sym/nfet.sym} 3180 610 0 0 {name=Nsf5 model=nmos_lvt nfin=64 l=21n}
N 3130 610 3160 610 {lab=en}
C {lab_pin.sym} 3130 610 0 0 {name=l108 lab=en}
N 3200 610 3220 610 {lab=vss}
C {lab_pin.sym} 3220 610 0 1 {name=l109 lab=vss}
N 3200 640 3200 660 {lab=vss}
C {lab_pin.sym} 3200 660 0 1 {name=l110 lab=vss}
C {sym/pfet.sym} 3350 400 2 1 {name=Nsd5p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 3350 500 0 0 {name=Nsd5n model=nmos_lvt nfin=24 l=21n}
N 3330 400 3330 500 {lab=sm5}
N 3370 430 3370 370 {lab=vdd}
N 3370 470 3370 530 {lab=vss}
N 3370 370 3370 350 {lab=vdd}
C {lab_pin.sym} 3370 350 0 1 {name=l111 lab=vdd}
N 3370 400 3400 400 {lab=vdd}
C {lab_pin.sym} 3400 400 0 1 {name=l112 lab=vdd}
N 3370 500 3400 500 {lab=vss}
C {lab_pin.sym} 3400 500 0 1 {name=l113 lab=vss}
N 3370 530 3370 550 {lab=vss}
C {lab_pin.sym} 3370 550 0 1 {name=l114 lab=vss}
N 3000 850 3100 850 {lab=ph5}
C {sym/pfet.sym} 3120 800 2 1 {name=Ng5p model=pmos_lvt nfin=5 l=21n}
C {sym/nfet.sym} 3120 900 0 0 {name=Ng5n model=nmos_lvt nfin=13 l=21n}
N 3100 800 3100 900 {lab=ph5}
N 3140 830 3140 770 {lab=vdd}
N 3140 870 3140 930 {lab=vss}
N 3140 770 3140 750 {lab=vdd}
C {lab_pin.sym} 3140 750 0 1 {name=l115 lab=vdd}
N 3140 800 3170 800 {lab=vdd}
C {lab_pin.sym} 3170 800 0 1 {name=l116 lab=vdd}
N 3140 900 3170 900 {lab=vss}
C {lab_pin.sym} 3170 900 0 1 {name=l117 lab=vss}
N 3140 930 3140 950 {lab=vss}
C {lab_pin.sym} 3140 950 0 1 {name=l118 lab=vss}
C {ipin.sym} 3600 -20 0 0 {name=p10 lab=ph6}
N 3600 -20 3600 850 {lab=ph6}
N 3600 150 3700 150 {lab=ph6}
C {sym/pfet.sym} 3720 100 2 1 {name=Nci6p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 3720 200 0 0 {name=Nci6n model=nmos_lvt nfin=24 l=21n}
N 3700 100 3700 200 {lab=ph6}
N 3740 130 3740 170 {lab=cm6}
N 3740 150 3860 150 {lab=cm6}
N 3740 70 3740 50 {lab=vdd}
C {lab_pin.sym} 3740 50 0 1 {name=l119 lab=vdd}
N 3740 100 3770 100 {lab=vdd}
C {lab_pin.sym} 3770 100 0 1 {name=l120 lab=vdd}
N 3740 200 3770 200 {lab=vss}
C {lab_pin.sym} 3770 200 0 1 {name=l121 lab=vss}
N 3740 230 3740 250 {lab=vss}
C {lab_pin.sym} 3740 250 0 1 {name=l122 lab=vss}
C {lab_wire.sym} 3790 150 0 0 {name=l123 lab=cm6}
C {capa.sym} 3830 180 0 0 {name=Cw16 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 3830 210 0 0 {name=l124 lab=vss}
C {sym/pfet.sym} 3880 100 2 1 {name=Ncd6p model=pmos_lvt nfin=60 l=21n}
C {sym/nfet.sym} 3880 200 0 0 {name=Ncd6n model=nmos_lvt nfin=48 l=21n}
N 3860 100 3860 200 {lab=cm6}
N 3900 130 3900 70 {lab=vdd}
N 3900 170 3900 230 {lab=vss}
N 3900 70 3900 50 {lab=vdd}
C {lab_pin.sym} 3900 50 0 1 {name=l125 lab=vdd}
N 3900 100 3930 100 {lab=vdd}
C {lab_pin.sym} 3930 100 0 1 {name=l126 lab=vdd}
N 3900 200 3930 200 {lab=vss}
C {lab_pin.sym} 3930 200 0 1 {name=l127 lab=vss}
N 3900 230 3900 250 {lab=vss}
C {lab_pin.sym} 3900 250 0 1 {name=l128 lab=vss}
N 3600 450 3630 450 {lab=ph6}
C {capa.sym} 3660 450 3 0 {name=Csc6 value=\{6f*cscale\} m=1}
N 3690 450 3760 450 {lab=sc6}
C {lab_wire.sym} 3700 450 0 0 {name=l129 lab=sc6}
C {capa.sym} 3740 480 0 0 {name=Cw17 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 3740 510 0 0 {name=l130 lab=vss}
N 3720 450 3720 300 {lab=sc6}
N 3720 300 3770 300 {lab=sc6}
C {res.sym} 3800 300 3 0 {name=Rsf6 value=\{200k*rscale\} m=1}
N 3830 300 3860 300 {lab=sm6}
N 3860 300 3860 450 {lab=sm6}
C {sym/pfet.sym} 3780 400 2 1 {name=Nsa6p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 3780 500 0 0 {name=Nsa6n model=nmos_lvt nfin=4 l=21n}
N 3760 400 3760 500 {lab=sc6}
N 3800 430 3800 470 {lab=sm6}
N 3800 450 3930 450 {lab=sm6}
N 3800 370 3800 350 {lab=vdd}
C {lab_pin.sym} 3800 350 0 1 {name=l131 lab=vdd}
N 3800 400 3830 400 {lab=vdd}
C {lab_pin.sym} 3830 400 0 1 {name=l132 lab=vdd}
N 3800 500 3830 500 {lab=vss}
C {lab_pin.sym} 3830 500 0 1 {name=l133 lab=vss}
C {lab_wire.sym} 3890 450 0 0 {name=l134 lab=sm6}
C {capa.sym} 3910 480 0 0 {name=Cw18 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 3910 510 0 0 {name=l135 lab=vss}
N 3800 530 3800 580 {lab=sf6}
N 3800 555 3850 555 {lab=sf6}
C {lab_wire.sym} 3830 555 0 0 {name=l136 lab=sf6}
C {capa.sym} 3850 585 0 0 {name=Cw19 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 3850 615 0 0 {name=l137 lab=vss}
C {sym/nfet.sym} 3780 610 0 0 {name=Nsf6 model=nmos_lvt nfin=64 l=21n}
N 3730 610 3760 610 {lab=en}
C {lab_pin.sym} 3730 610 0 0 {name=l138 lab=en}
N 3800 610 3820 610 {lab=vss}
C {lab_pin.sym} 3820 610 0 1 {name=l139 lab=vss}
N 3800 640 3800 660 {lab=vss}
C {lab_pin.sym} 3800 660 0 1 {name=l140 lab=vss}
C {sym/pfet.sym} 3950 400 2 1 {name=Nsd6p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 3950 500 0 0 {name=Nsd6n model=nmos_lvt nfin=24 l=21n}
N 3930 400 3930 500 {lab=sm6}
N 3970 430 3970 370 {lab=vdd}
N 3970 470 3970 530 {lab=vss}
N 3970 370 3970 350 {lab=vdd}
C {lab_pin.sym} 3970 350 0 1 {name=l141 lab=vdd}
N 3970 400 4000 400 {lab=vdd}
C {lab_pin.sym} 4000 400 0 1 {name=l142 lab=vdd}
N 3970 500 4000 500 {lab=vss}
C {lab_pin.sym} 4000 500 0 1 {name=l143 lab=vss}
N 3970 530 3970 550 {lab=vss}
C {lab_pin.sym} 3970 550 0 1 {name=l144 lab=vss}
N 3600 850 3700 850 {lab=ph6}
C {sym/pfet.sym} 3720 800 2 1 {name=Ng6p model=pmos_lvt nfin=5 l=21n}
C {sym/nfet.sym} 3720 900 0 0 {name=Ng6n model=nmos_lvt nfin=13 l=21n}
N 3700 800 3700 900 {lab=ph6}
N 3740 830 3740 770 {lab=vdd}
N 3740 870 3740 930 {lab=vss}
N 3740 770 3740 750 {lab=vdd}
C {lab_pin.sym} 3740 750 0 1 {name=l145 lab=vdd}
N 3740 800 3770 800 {lab=vdd}
C {lab_pin.sym} 3770 800 0 1 {name=l146 lab=vdd}
N 3740 900 3770 900 {lab=vss}
C {lab_pin.sym} 3770 900 0 1 {name=l147 lab=vss}
N 3740 930 3740 950 {lab=vss}
C {lab_pin.sym} 3740 950 0 1 {name=l148 lab=vss}
C {ipin.sym} 4200 -20 0 0 {name=p11 lab=ph7}
N 4200 -20 4200 850 {lab=ph7}
N 4200 450 4230 450 {lab=ph7}
C {capa.sym} 4260 450 3 0 {name=Csc7 value=\{6f*cscale\} m=1}
N 4290 450 4360 450 {lab=sc7}
C {lab_wire.sym} 4300 450 0 0 {name=l149 lab=sc7}
C {capa.sym} 4340 480 0 0 {name=Cw20 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4340 510 0 0 {name=l150 lab=vss}
N 4320 450 4320 300 {lab=sc7}
N 4320 300 4370 300 {lab=sc7}
C {res.sym} 4400 300 3 0 {name=Rsf7 value=\{200k*rscale\} m=1}
N 4430 300 4460 300 {lab=sm7}
N 4460 300 4460 450 {lab=sm7}
C {sym/pfet.sym} 4380 400 2 1 {name=Nsa7p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 4380 500 0 0 {name=Nsa7n model=nmos_lvt nfin=4 l=21n}
N 4360 400 4360 500 {lab=sc7}
N 4400 430 4400 470 {lab=sm7}
N 4400 450 4530 450 {lab=sm7}
N 4400 370 4400 350 {lab=vdd}
C {lab_pin.sym} 4400 350 0 1 {name=l151 lab=vdd}
N 4400 400 4430 400 {lab=vdd}
C {lab_pin.sym} 4430 400 0 1 {name=l152 lab=vdd}
N 4400 500 4430 500 {lab=vss}
C {lab_pin.sym} 4430 500 0 1 {name=l153 lab=vss}
C {lab_wire.sym} 4490 450 0 0 {name=l154 lab=sm7}
C {capa.sym} 4510 480 0 0 {name=Cw21 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4510 510 0 0 {name=l155 lab=vss}
N 4400 530 4400 580 {lab=sf7}
N 4400 555 4450 555 {lab=sf7}
C {lab_wire.sym} 4430 555 0 0 {name=l156 lab=sf7}
C {capa.sym} 4450 585 0 0 {name=Cw22 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 4450 615 0 0 {name=l157 lab=vss}
C {sym/nfet.sym} 4380 610 0 0 {name=Nsf7 model=nmos_lvt nfin=64 l=21n}
N 4330 610 4360 610 {lab=en}
C {lab_pin.sym} 4330 610 0 0 {name=l158 lab=en}
N 4400 610 4420 610 {lab=vss}
C {lab_pin.sym} 4420 610 0 1 {name=l159 lab=vss}
N 4400 640 4400 660 {lab=vss}
C {lab_pin.sym} 4400 660 0 1 {name=l160 lab=vss}
C {sym/pfet.sym} 4550 400 2 1 {name=Nsd7p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 4550 500 0 0 {name=Nsd7n model=nmos_lvt nfin=24 l=21n}
N 4530 400 4530 500 {lab=sm7}
N 4570 430 4570 370 {lab=vdd}
N 4570 470 4570 530 {lab=vss}
N 4570 370 4570 350 {lab=vdd}
C {lab_pin.sym} 4570 350 0 1 {name=l161 lab=vdd}
N 4570 400 4600 400 {lab=vdd}
C {lab_pin.sym} 4600 400 0 1 {name=l162 lab=vdd}
N 4570 500 4600 500 {lab=vss}
C {lab_pin.sym} 4600 500 0 1 {name=l163 lab=vss}
N 4570 530 4570 550 {lab=vss}
C {lab_pin.sym} 4570 550 0 1 {name=l164 lab=vss}
N 4200 850 4300 850 {lab=ph7}
C {sym/pfet.sym} 4320 800 2 1 {name=Ng7p model=pmos_lvt nfin=5 l=21n}
C {sym/nfet.sym} 4320 900 0 0 {name=Ng7n model=nmos_lvt nfin=13 l=21n}
N 4300 800 4300 900 {lab=ph7}
N 4340 830 4340 770 {lab=vdd}
N 4340 870 4340 930 {lab=vss}
N 4340 770 4340 750 {lab=vdd}
C {lab_pin.sym} 4340 750 0 1 {name=l165 lab=vdd}
N 4340 800 4370 800 {lab=vdd}
C {lab_pin.sym} 4370 800 0 1 {name=l166 lab=vdd}
N 4340 900 4370 900 {lab=vss}
C {lab_pin.sym} 4370 900 0 1 {name=l167 lab=vss}
N 4340 930 4340 950 {lab=vss}
C {lab_pin.sym} 4340 950 0 1 {name=l168 lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=pre_en}
C {opin.sym} 780 40 0 0 {name=p5 lab=ibgm}
C {opin.sym} 930 40 0 0 {name=p6 lab=ibcp}
C {opin.sym} 1080 40 0 0 {name=p7 lab=ibhold}
C {opin.sym} 1400 -20 0 0 {name=p8 lab=vmid}
C {opin.sym} 1400 100 0 0 {name=p9 lab=vlo}
C {opin.sym} 1400 -140 0 0 {name=p10 lab=vhi}
T {beta multiplier near weak inversion: 1 uA, close to n Vt ln(8) / R} -60 -360 0 0 0.2 0.2 {}
T {l=42n in every mirror: at l=21n DIBL moves a copy 25 % over 0.2 V} -60 -335 0 0 0.2 0.2 {}
C {sym/pfet.sym} 0 -100 2 1 {name=Ncp1 model=pmos_lvt nfin=2 l=42n}
N 20 -130 20 -150 {lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=vdd}
N 20 -100 45 -100 {lab=vdd}
C {lab_pin.sym} 45 -100 0 1 {name=l2 lab=vdd}
N -20 -100 -20 -200 {lab=pb}
C {sym/nfet.sym} 0 0 0 0 {name=Nc1 model=nmos_lvt nfin=2 l=42n}
N 20 -70 20 -50 {lab=na}
N 20 -50 20 -30 {lab=na}
N -20 0 -40 0 {lab=na}
N -40 0 -40 -50 {lab=na}
N -40 -50 20 -50 {lab=na}
N 20 -50 100 -50 {lab=na}
N 100 -50 100 0 {lab=na}
N 100 0 180 0 {lab=na}
N 100 0 100 300 {lab=na}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vss}
N 20 0 45 0 {lab=vss}
C {lab_pin.sym} 45 0 0 1 {name=l4 lab=vss}
C {sym/pfet.sym} 200 -100 2 1 {name=Ncp2 model=pmos_lvt nfin=2 l=42n}
N 220 -130 220 -150 {lab=vdd}
C {lab_pin.sym} 220 -150 0 1 {name=l5 lab=vdd}
N 220 -100 245 -100 {lab=vdd}
C {lab_pin.sym} 245 -100 0 1 {name=l6 lab=vdd}
T {16 fins against 2: K = 8} 250 -30 0 0 0.2 0.2 {}
C {sym/nfet.sym} 200 0 0 0 {name=Nc2 model=nmos_lvt nfin=16 l=42n}
N 220 -70 220 -50 {lab=pb}
N 220 -50 220 -30 {lab=pb}
N 180 -200 180 -100 {lab=pb}
N 180 -100 180 -50 {lab=pb}
N 180 -50 220 -50 {lab=pb}
N 220 0 245 0 {lab=vss}
C {lab_pin.sym} 245 0 0 1 {name=l7 lab=vss}
N 220 30 220 60 {lab=nr}
T {66 kohm sets 6.0 uA on ibgm at tt} 250 110 0 0 0.2 0.2 {}
C {res.sym} 220 90 0 0 {name=Rc value=\{66k*rscale\} m=1}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
N -20 -200 1040 -200 {lab=pb}
C {lab_wire.sym} 400 -200 0 0 {name=l9 lab=pb}
C {lab_wire.sym} 200 300 0 0 {name=l10 lab=na}
T {start-up: su high only while na is low} 400 -280 0 0 0.2 0.2 {}
C {res.sym} 440 -120 0 0 {name=Rsu value=\{2Meg*rscale\} m=1}
C {lab_pin.sym} 440 -150 0 1 {name=l11 lab=vdd}
N 440 -90 440 -60 {lab=su}
N 440 -60 440 -30 {lab=su}
N 440 -60 560 -60 {lab=su}
C {lab_wire.sym} 530 -60 0 0 {name=l12 lab=su}
N 560 -60 560 0 {lab=su}
N 560 0 580 0 {lab=su}
T {2 fins hold su near 0 in operation, so Nsui sits near Vgs = -0.25 V} 400 -250 0 0 0.2 0.2 {}
C {sym/nfet.sym} 420 0 0 0 {name=Nsus model=nmos_lvt nfin=2 l=21n}
N 400 0 380 0 {lab=na}
N 380 0 380 300 {lab=na}
N 440 30 440 50 {lab=vss}
C {lab_pin.sym} 440 50 0 1 {name=l13 lab=vss}
N 440 0 465 0 {lab=vss}
C {lab_pin.sym} 465 0 0 1 {name=l14 lab=vss}
C {sym/nfet.sym} 600 0 0 0 {name=Nsui model=nmos_lvt nfin=1 l=21n}
N 620 -30 620 -200 {lab=pb}
N 620 30 620 300 {lab=na}
N 620 0 645 0 {lab=vss}
C {lab_pin.sym} 645 0 0 1 {name=l15 lab=vss}
N 100 300 620 300 {lab=na}
T {outputs: 12, 10 and 2 fins copy the 2-fin, 1 uA core unit} 720 -300 0 0 0.2 0.2 {}
C {sym/pfet.sym} 760 -120 2 1 {name=Nog model=pmos_lvt nfin=12 l=42n}
N 740 -120 740 -200 {lab=pb}
N 780 -150 780 -170 {lab=vdd}
C {lab_pin.sym} 780 -170 0 1 {name=l16 lab=vdd}
N 780 -120 805 -120 {lab=vdd}
C {lab_pin.sym} 805 -120 0 1 {name=l17 lab=vdd}
N 780 -90 780 -50 {lab=gmd}
N 780 -70 830 -70 {lab=gmd}
C {lab_wire.sym} 810 -70 0 0 {name=l18 lab=gmd}
T {8 fins: drain-side switch drops a few mV at 6 uA} 720 -275 0 0 0.2 0.2 {}
C {sym/pfet.sym} 760 -20 2 1 {name=Nsg model=pmos_lvt nfin=8 l=21n}
N 780 -20 805 -20 {lab=vdd}
C {lab_pin.sym} 805 -20 0 1 {name=l19 lab=vdd}
N 780 10 780 40 {lab=ibgm}
C {sym/pfet.sym} 910 -120 2 1 {name=Noc model=pmos_lvt nfin=10 l=42n}
N 890 -120 890 -200 {lab=pb}
N 930 -150 930 -170 {lab=vdd}
C {lab_pin.sym} 930 -170 0 1 {name=l20 lab=vdd}
N 930 -120 955 -120 {lab=vdd}
C {lab_pin.sym} 955 -120 0 1 {name=l21 lab=vdd}
N 930 -90 930 -50 {lab=cpd}
N 930 -70 980 -70 {lab=cpd}
C {lab_wire.sym} 960 -70 0 0 {name=l22 lab=cpd}
C {sym/pfet.sym} 910 -20 2 1 {name=Nsc model=pmos_lvt nfin=8 l=21n}
N 930 -20 955 -20 {lab=vdd}
C {lab_pin.sym} 955 -20 0 1 {name=l23 lab=vdd}
N 930 10 930 40 {lab=ibcp}
C {sym/pfet.sym} 1060 -120 2 1 {name=Noh model=pmos_lvt nfin=2 l=42n}
N 1040 -120 1040 -200 {lab=pb}
N 1080 -150 1080 -170 {lab=vdd}
C {lab_pin.sym} 1080 -170 0 1 {name=l24 lab=vdd}
N 1080 -120 1105 -120 {lab=vdd}
C {lab_pin.sym} 1105 -120 0 1 {name=l25 lab=vdd}
N 1080 -90 1080 40 {lab=ibhold}
N 740 -20 720 -20 {lab=enb}
N 720 -20 720 140 {lab=enb}
N 890 -20 870 -20 {lab=enb}
N 870 -20 870 140 {lab=enb}
N 720 140 870 140 {lab=enb}
C {lab_wire.sym} 800 140 0 0 {name=l26 lab=enb}
T {en low cuts the gm and charge-pump copies, the core and ibhold stay on} 880 250 0 0 0.2 0.2 {}
C {sym/pfet.sym} 760 240 2 1 {name=Nip model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 760 340 0 0 {name=Nin model=nmos_lvt nfin=4 l=21n}
N 740 240 740 340 {lab=en}
N 740 290 700 290 {lab=en}
C {lab_pin.sym} 700 290 0 0 {name=l27 lab=en}
N 780 210 780 190 {lab=vdd}
C {lab_pin.sym} 780 190 0 1 {name=l28 lab=vdd}
N 780 240 805 240 {lab=vdd}
C {lab_pin.sym} 805 240 0 1 {name=l29 lab=vdd}
N 780 270 780 310 {lab=enb}
N 780 290 840 290 {lab=enb}
N 840 290 840 140 {lab=enb}
N 780 370 780 390 {lab=vss}
C {lab_pin.sym} 780 390 0 1 {name=l30 lab=vss}
N 780 340 805 340 {lab=vss}
C {lab_pin.sym} 805 340 0 1 {name=l31 lab=vss}
T {string of 14 x 70 ohm: taps at 5, 6 and 7 fourteenths of vdd; 0.71 mA, only while pre_en is high} 1180 -300 0 0 0.2 0.2 {}
C {res.sym} 1260 -200 0 0 {name=Rtop value=\{490*rscale\} m=1}
C {lab_pin.sym} 1260 -230 0 1 {name=l32 lab=vdd}
N 1260 -170 1260 -110 {lab=vhi}
C {res.sym} 1260 -80 0 0 {name=Rhm value=\{70*rscale\} m=1}
N 1260 -50 1260 10 {lab=vmid}
C {res.sym} 1260 40 0 0 {name=Rml value=\{70*rscale\} m=1}
N 1260 70 1260 130 {lab=vlo}
T {350 ohm less the switch} 1100 160 0 0 0.2 0.2 {}
C {res.sym} 1260 160 0 0 {name=Rlb value=\{325*rscale\} m=1}
N 1260 190 1260 220 {lab=sb}
N 1260 205 1320 205 {lab=sb}
C {lab_wire.sym} 1300 205 0 0 {name=l33 lab=sb}
T {240 fins: 23 ohm; off with pre_en low, so the taps rise to vdd and every preset switch in the filter sees Vgs below -0.3 V} 1100 330 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1240 250 0 0 {name=Nsw model=nmos_lvt nfin=240 l=21n}
N 1220 250 1190 250 {lab=pre_en}
C {lab_pin.sym} 1190 250 0 0 {name=l34 lab=pre_en}
N 1260 280 1260 300 {lab=vss}
C {lab_pin.sym} 1260 300 0 1 {name=l35 lab=vss}
N 1260 250 1285 250 {lab=vss}
C {lab_pin.sym} 1285 250 0 1 {name=l36 lab=vss}
N 1260 -140 1400 -140 {lab=vhi}
N 1260 -20 1400 -20 {lab=vmid}
N 1260 100 1400 100 {lab=vlo}
T {70 ohm units: with the filter switches a 50 mV preset step settles to 1 mV in about 110 ns at ss} 1100 360 0 0 0.2 0.2 {}
T {wire load on every local net} -60 420 0 0 0.2 0.2 {}
C {capa.sym} 300 340 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
N 300 300 300 310 {lab=na}
C {lab_pin.sym} 300 370 0 1 {name=l37 lab=vss}
C {capa.sym} 300 -260 2 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
N 300 -230 300 -200 {lab=pb}
C {lab_pin.sym} 300 -290 0 1 {name=l38 lab=vss}
C {capa.sym} 280 75 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
N 220 45 280 45 {lab=nr}
C {lab_wire.sym} 255 45 0 0 {name=l39 lab=nr}
C {lab_pin.sym} 280 105 0 1 {name=l40 lab=vss}
C {capa.sym} 500 -10 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
N 500 -60 500 -40 {lab=su}
C {lab_pin.sym} 500 20 0 1 {name=l41 lab=vss}
C {capa.sym} 830 -40 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 830 -10 0 1 {name=l42 lab=vss}
C {capa.sym} 980 -40 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 980 -10 0 1 {name=l43 lab=vss}
C {capa.sym} 880 230 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
N 840 200 880 200 {lab=enb}
C {lab_pin.sym} 880 260 0 1 {name=l44 lab=vss}
C {capa.sym} 1320 235 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1320 265 0 1 {name=l45 lab=vss}
C {capa.sym} 780 70 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 100 0 1 {name=l46 lab=vss}
C {capa.sym} 930 70 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 930 100 0 1 {name=l47 lab=vss}
C {capa.sym} 1080 70 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1080 100 0 1 {name=l48 lab=vss}
C {capa.sym} 1340 20 0 0 {name=Cw12 value=\{0.15f*wscale\} m=1}
N 1340 -20 1340 -10 {lab=vmid}
C {lab_pin.sym} 1340 50 0 1 {name=l49 lab=vss}
C {capa.sym} 1340 140 0 0 {name=Cw13 value=\{0.15f*wscale\} m=1}
N 1340 100 1340 110 {lab=vlo}
C {lab_pin.sym} 1340 170 0 1 {name=l50 lab=vss}
C {capa.sym} 1340 -100 0 0 {name=Cw14 value=\{0.15f*wscale\} m=1}
N 1340 -140 1340 -130 {lab=vhi}
C {lab_pin.sym} 1340 -70 0 1 {name=l51 lab=vss}

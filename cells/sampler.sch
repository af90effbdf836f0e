v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 520 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=pulse}
C {ipin.sym} -400 -210 0 0 {name=p6 lab=pulseb}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=en}
C {opin.sym} 1540 120 0 0 {name=p8 lab=vsp}
C {opin.sym} 1540 640 0 0 {name=p9 lab=vsn}
T {sampler: each ring node is AC-coupled into a self-biased inverter and a driver, then a switch onto the hold capacitor} -400 -380 0 0 0.3 0.3 {}
T {en low opens the first stage's footer: its output and input rise to vdd, so neither inverter sits at its trip point} -400 -350 0 0 0.25 0.25 {}
T {6 fF: the ring sees about 1.5 fF} -120 -60 0 0 0.2 0.2 {}
T {self-bias at the trip point, 1 ns to settle} 20 -200 0 0 0.2 0.2 {}
T {4 fins: first stage, light on the ring} 20 -170 0 0 0.2 0.2 {}
T {64 fins, 16 times the stage: the footer moves the enabled lock point by 0.3 ps} 240 150 0 0 0.2 0.2 {}
T {24 fins: with the switch, about 6 ps on the hold capacitor} 260 -130 0 0 0.2 0.2 {}
T {24 + 24 fins: Ron x Ch under tau_p/4 at mid-rail} 470 -60 0 0 0.2 0.2 {}
T {half-size dummies take back the channel charge} 800 290 0 0 0.2 0.2 {}
T {reset to vss between pulses: no memory of the last sample} 1180 290 0 0 0.2 0.2 {}
T {10 fF: tracks within the pulse, kT/C noise under 1 mV} 1340 80 0 0 0.2 0.2 {}
T {inn side: the same circuit} -160 440 0 0 0.25 0.25 {}
N -160 0 -90 0 {lab=inp}
C {capa.sym} -60 0 3 0 {name=Ccp value=\{6f*cscale\} m=1}
N -30 0 80 0 {lab=cinp}
C {lab_wire.sym} 20 0 0 0 {name=l1 lab=cinp}
C {capa.sym} 0 60 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
N 0 0 0 30 {lab=cinp}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=vss}
C {res.sym} 100 -140 3 0 {name=Rfp value=\{200k*rscale\} m=1}
N 40 0 40 -140 {lab=cinp}
N 40 -140 70 -140 {lab=cinp}
N 130 -140 170 -140 {lab=midp}
N 170 -140 170 0 {lab=midp}
C {sym/pfet.sym} 100 -50 2 1 {name=Np1p model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 100 50 0 0 {name=Nn1p model=nmos_lvt nfin=4 l=21n}
N 80 -50 80 50 {lab=cinp}
N 120 -80 120 -100 {lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l3 lab=vdd}
N 120 -50 150 -50 {lab=vdd}
C {lab_pin.sym} 150 -50 0 1 {name=l4 lab=vdd}
N 120 -20 120 20 {lab=midp}
N 120 0 280 0 {lab=midp}
C {lab_wire.sym} 250 0 0 0 {name=l5 lab=midp}
N 120 50 150 50 {lab=vss}
C {lab_pin.sym} 150 50 0 1 {name=l6 lab=vss}
C {capa.sym} 220 60 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
N 220 0 220 30 {lab=midp}
C {lab_pin.sym} 220 90 0 0 {name=l7 lab=vss}
N 120 80 120 130 {lab=footp}
C {sym/nfet.sym} 100 160 0 0 {name=Nenp model=nmos_lvt nfin=64 l=21n}
N 120 190 120 210 {lab=vss}
C {lab_pin.sym} 120 210 0 1 {name=l8 lab=vss}
N 120 160 150 160 {lab=vss}
C {lab_pin.sym} 150 160 0 1 {name=l9 lab=vss}
N 80 160 40 160 {lab=en}
C {lab_pin.sym} 40 160 0 0 {name=l10 lab=en}
N 120 105 220 105 {lab=footp}
C {lab_wire.sym} 180 105 0 0 {name=l31 lab=footp}
C {capa.sym} 220 135 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 220 165 0 0 {name=l11 lab=vss}
C {sym/pfet.sym} 300 -50 2 1 {name=Np2p model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 300 50 0 0 {name=Nn2p model=nmos_lvt nfin=24 l=21n}
N 280 -50 280 50 {lab=midp}
N 320 -80 320 -100 {lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdd}
N 320 -50 350 -50 {lab=vdd}
C {lab_pin.sym} 350 -50 0 1 {name=l13 lab=vdd}
N 320 50 350 50 {lab=vss}
C {lab_pin.sym} 350 50 0 1 {name=l14 lab=vss}
N 320 80 320 100 {lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l15 lab=vss}
N 320 -20 320 20 {lab=drivep}
N 320 0 680 0 {lab=drivep}
C {lab_wire.sym} 460 0 0 0 {name=l16 lab=drivep}
C {capa.sym} 400 60 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
N 400 0 400 30 {lab=drivep}
C {lab_pin.sym} 400 90 0 0 {name=l17 lab=vss}
C {sym/nfet.sym} 500 60 0 0 {name=Nsnp model=nmos_lvt nfin=24 l=21n}
C {sym/pfet.sym} 700 60 0 1 {name=Nspp model=pmos_lvt nfin=24 l=21n}
N 520 0 520 30 {lab=drivep}
N 680 0 680 30 {lab=drivep}
N 480 60 450 60 {lab=pulse}
C {lab_pin.sym} 450 60 0 0 {name=l18 lab=pulse}
N 520 60 550 60 {lab=vss}
C {lab_pin.sym} 550 60 0 1 {name=l19 lab=vss}
N 680 60 650 60 {lab=vdd}
C {lab_pin.sym} 650 60 0 0 {name=l20 lab=vdd}
N 720 60 750 60 {lab=pulseb}
C {lab_pin.sym} 750 60 0 1 {name=l21 lab=pulseb}
N 520 90 520 120 {lab=vsp}
N 680 90 680 120 {lab=vsp}
N 520 120 1540 120 {lab=vsp}
C {sym/nfet.sym} 820 200 0 0 {name=Ndnp model=nmos_lvt nfin=12 l=21n}
N 840 120 840 170 {lab=vsp}
N 840 230 840 260 {lab=vsp}
N 840 260 900 260 {lab=vsp}
N 900 260 900 120 {lab=vsp}
C {lab_pin.sym} 840 200 0 1 {name=l22 lab=vss}
N 800 200 770 200 {lab=pulseb}
C {lab_pin.sym} 770 200 0 0 {name=l23 lab=pulseb}
C {sym/pfet.sym} 1060 200 0 0 {name=Ndpp model=pmos_lvt nfin=12 l=21n}
N 1080 120 1080 170 {lab=vsp}
N 1080 230 1080 260 {lab=vsp}
N 1080 260 1140 260 {lab=vsp}
N 1140 260 1140 120 {lab=vsp}
C {lab_pin.sym} 1080 200 0 1 {name=l24 lab=vdd}
N 1040 200 1000 200 {lab=pulse}
C {lab_pin.sym} 1000 200 0 0 {name=l25 lab=pulse}
C {sym/nfet.sym} 1260 200 0 0 {name=Nrsp model=nmos_lvt nfin=1 l=21n}
N 1280 120 1280 170 {lab=vsp}
N 1280 230 1280 260 {lab=vss}
C {lab_pin.sym} 1280 260 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1280 200 0 1 {name=l27 lab=vss}
N 1240 200 1200 200 {lab=pulseb}
C {lab_pin.sym} 1200 200 0 0 {name=l28 lab=pulseb}
C {capa.sym} 1380 200 0 0 {name=Chp value=\{10f*cscale\} m=1}
N 1380 120 1380 170 {lab=vsp}
C {lab_pin.sym} 1380 230 0 0 {name=l29 lab=vss}
C {capa.sym} 1460 200 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
N 1460 120 1460 170 {lab=vsp}
C {lab_pin.sym} 1460 230 0 0 {name=l30 lab=vss}
N -160 520 -90 520 {lab=inn}
C {capa.sym} -60 520 3 0 {name=Ccn value=\{6f*cscale\} m=1}
N -30 520 80 520 {lab=cinn}
C {lab_wire.sym} 20 520 0 0 {name=l101 lab=cinn}
C {capa.sym} 0 580 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
N 0 520 0 550 {lab=cinn}
C {lab_pin.sym} 0 610 0 0 {name=l102 lab=vss}
C {res.sym} 100 380 3 0 {name=Rfn value=\{200k*rscale\} m=1}
N 40 520 40 380 {lab=cinn}
N 40 380 70 380 {lab=cinn}
N 130 380 170 380 {lab=midn}
N 170 380 170 520 {lab=midn}
C {sym/pfet.sym} 100 470 2 1 {name=Np1n model=pmos_lvt nfin=4 l=21n}
C {sym/nfet.sym} 100 570 0 0 {name=Nn1n model=nmos_lvt nfin=4 l=21n}
N 80 470 80 570 {lab=cinn}
N 120 440 120 420 {lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l103 lab=vdd}
N 120 470 150 470 {lab=vdd}
C {lab_pin.sym} 150 470 0 1 {name=l104 lab=vdd}
N 120 500 120 540 {lab=midn}
N 120 520 280 520 {lab=midn}
C {lab_wire.sym} 250 520 0 0 {name=l105 lab=midn}
N 120 570 150 570 {lab=vss}
C {lab_pin.sym} 150 570 0 1 {name=l106 lab=vss}
C {capa.sym} 220 580 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
N 220 520 220 550 {lab=midn}
C {lab_pin.sym} 220 610 0 0 {name=l107 lab=vss}
N 120 600 120 650 {lab=footn}
C {sym/nfet.sym} 100 680 0 0 {name=Nenn model=nmos_lvt nfin=64 l=21n}
N 120 710 120 730 {lab=vss}
C {lab_pin.sym} 120 730 0 1 {name=l108 lab=vss}
N 120 680 150 680 {lab=vss}
C {lab_pin.sym} 150 680 0 1 {name=l109 lab=vss}
N 80 680 40 680 {lab=en}
C {lab_pin.sym} 40 680 0 0 {name=l110 lab=en}
N 120 625 220 625 {lab=footn}
C {lab_wire.sym} 180 625 0 0 {name=l131 lab=footn}
C {capa.sym} 220 655 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 220 685 0 0 {name=l111 lab=vss}
C {sym/pfet.sym} 300 470 2 1 {name=Np2n model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 300 570 0 0 {name=Nn2n model=nmos_lvt nfin=24 l=21n}
N 280 470 280 570 {lab=midn}
N 320 440 320 420 {lab=vdd}
C {lab_pin.sym} 320 420 0 1 {name=l112 lab=vdd}
N 320 470 350 470 {lab=vdd}
C {lab_pin.sym} 350 470 0 1 {name=l113 lab=vdd}
N 320 570 350 570 {lab=vss}
C {lab_pin.sym} 350 570 0 1 {name=l114 lab=vss}
N 320 600 320 620 {lab=vss}
C {lab_pin.sym} 320 620 0 1 {name=l115 lab=vss}
N 320 500 320 540 {lab=driven}
N 320 520 680 520 {lab=driven}
C {lab_wire.sym} 460 520 0 0 {name=l116 lab=driven}
C {capa.sym} 400 580 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
N 400 520 400 550 {lab=driven}
C {lab_pin.sym} 400 610 0 0 {name=l117 lab=vss}
C {sym/nfet.sym} 500 580 0 0 {name=Nsnn model=nmos_lvt nfin=24 l=21n}
C {sym/pfet.sym} 700 580 0 1 {name=Nspn model=pmos_lvt nfin=24 l=21n}
N 520 520 520 550 {lab=driven}
N 680 520 680 550 {lab=driven}
N 480 580 450 580 {lab=pulse}
C {lab_pin.sym} 450 580 0 0 {name=l118 lab=pulse}
N 520 580 550 580 {lab=vss}
C {lab_pin.sym} 550 580 0 1 {name=l119 lab=vss}
N 680 580 650 580 {lab=vdd}
C {lab_pin.sym} 650 580 0 0 {name=l120 lab=vdd}
N 720 580 750 580 {lab=pulseb}
C {lab_pin.sym} 750 580 0 1 {name=l121 lab=pulseb}
N 520 610 520 640 {lab=vsn}
N 680 610 680 640 {lab=vsn}
N 520 640 1540 640 {lab=vsn}
C {sym/nfet.sym} 820 720 0 0 {name=Ndnn model=nmos_lvt nfin=12 l=21n}
N 840 640 840 690 {lab=vsn}
N 840 750 840 780 {lab=vsn}
N 840 780 900 780 {lab=vsn}
N 900 780 900 640 {lab=vsn}
C {lab_pin.sym} 840 720 0 1 {name=l122 lab=vss}
N 800 720 770 720 {lab=pulseb}
C {lab_pin.sym} 770 720 0 0 {name=l123 lab=pulseb}
C {sym/pfet.sym} 1060 720 0 0 {name=Ndpn model=pmos_lvt nfin=12 l=21n}
N 1080 640 1080 690 {lab=vsn}
N 1080 750 1080 780 {lab=vsn}
N 1080 780 1140 780 {lab=vsn}
N 1140 780 1140 640 {lab=vsn}
C {lab_pin.sym} 1080 720 0 1 {name=l124 lab=vdd}
N 1040 720 1000 720 {lab=pulse}
C {lab_pin.sym} 1000 720 0 0 {name=l125 lab=pulse}
C {sym/nfet.sym} 1260 720 0 0 {name=Nrsn model=nmos_lvt nfin=1 l=21n}
N 1280 640 1280 690 {lab=vsn}
N 1280 750 1280 780 {lab=vss}
C {lab_pin.sym} 1280 780 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1280 720 0 1 {name=l127 lab=vss}
N 1240 720 1200 720 {lab=pulseb}
C {lab_pin.sym} 1200 720 0 0 {name=l128 lab=pulseb}
C {capa.sym} 1380 720 0 0 {name=Chn value=\{10f*cscale\} m=1}
N 1380 640 1380 690 {lab=vsn}
C {lab_pin.sym} 1380 750 0 0 {name=l129 lab=vss}
C {capa.sym} 1460 720 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
N 1460 640 1460 690 {lab=vsn}
C {lab_pin.sym} 1460 750 0 0 {name=l130 lab=vss}

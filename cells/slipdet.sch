v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slipdet: lead and quad sampled by refb delayed to the lock crossing} -900 -900 0 0 0.3 0.3 {}
C {iopin.sym} -900 -820 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -800 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -780 0 0 {name=p3 lab=refb}
C {ipin.sym} -900 -760 0 0 {name=p4 lab=ph0}
C {ipin.sym} -900 -740 0 0 {name=p5 lab=ph2}
C {opin.sym} -900 -720 0 0 {name=p6 lab=lead}
C {opin.sym} -900 -700 0 0 {name=p7 lab=quad}
T {two delay-chain stages, 2-fin as the pulser stage's driver: the flip-flops decide 3 to 10 ps before their clock edge} -700 -200 0 0 0.2 0.2 {}
C {sym/pfet.sym} -600 -100 2 1 {name=Npd1 model=pmos_lvt nfin=2 l=21n m=1}
C {sym/nfet.sym} -600 0 0 0 {name=Nnd1 model=nmos_lvt nfin=2 l=21n m=1}
N -580 -130 -580 -160 {lab=vdd}
C {lab_pin.sym} -580 -160 0 1 {name=l1 lab=vdd}
N -580 -100 -550 -100 {lab=vdd}
C {lab_pin.sym} -550 -100 0 1 {name=l2 lab=vdd}
N -580 0 -550 0 {lab=vss}
C {lab_pin.sym} -550 0 0 1 {name=l3 lab=vss}
N -580 30 -580 60 {lab=vss}
C {lab_pin.sym} -580 60 0 1 {name=l4 lab=vss}
N -580 -70 -580 -30 {lab=cdly1}
N -620 -100 -620 0 {lab=refb}
N -620 -50 -660 -50 {lab=refb}
N -580 -50 -520 -50 {lab=cdly1}
C {lab_pin.sym} -660 -50 0 0 {name=l5 lab=refb}
C {sym/pfet.sym} -420 -100 2 1 {name=Npd2 model=pmos_lvt nfin=2 l=21n m=1}
C {sym/nfet.sym} -420 0 0 0 {name=Nnd2 model=nmos_lvt nfin=2 l=21n m=1}
N -400 -130 -400 -160 {lab=vdd}
C {lab_pin.sym} -400 -160 0 1 {name=l6 lab=vdd}
N -400 -100 -370 -100 {lab=vdd}
C {lab_pin.sym} -370 -100 0 1 {name=l7 lab=vdd}
N -400 0 -370 0 {lab=vss}
C {lab_pin.sym} -370 0 0 1 {name=l8 lab=vss}
N -400 30 -400 60 {lab=vss}
C {lab_pin.sym} -400 60 0 1 {name=l9 lab=vss}
N -400 -70 -400 -30 {lab=cdly2}
N -440 -100 -440 0 {lab=cdly1}
N -440 -50 -480 -50 {lab=cdly1}
N -400 -50 -340 -50 {lab=cdly2}
N -520 -50 -480 -50 {lab=cdly1}
C {lab_wire.sym} -540 -50 0 0 {name=l10 lab=cdly1}
C {capa.sym} -540 -20 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -540 10 0 1 {name=l11 lab=vss}
N -340 -50 -260 -50 {lab=cdly2}
C {lab_wire.sym} -360 -50 0 0 {name=l12 lab=cdly2}
C {capa.sym} -360 -20 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -360 10 0 1 {name=l13 lab=vss}
T {nand3 copy at a third of the pulser's: same effort} -240 -200 0 0 0.2 0.2 {}
C {sym/pfet.sym} -200 -100 2 1 {name=Npg1 model=pmos_lvt nfin=1 l=21n m=1}
N -180 -130 -180 -160 {lab=vdd}
C {lab_pin.sym} -180 -160 0 1 {name=l14 lab=vdd}
N -180 -100 -150 -100 {lab=vdd}
C {lab_pin.sym} -150 -100 0 1 {name=l15 lab=vdd}
N -260 -100 -220 -100 {lab=cdly2}
N -180 -70 -180 -40 {lab=cgate}
C {sym/pfet.sym} -80 -100 2 1 {name=Npg2 model=pmos_lvt nfin=1 l=21n m=1}
N -60 -130 -60 -160 {lab=vdd}
C {lab_pin.sym} -60 -160 0 1 {name=l16 lab=vdd}
N -60 -100 -30 -100 {lab=vdd}
C {lab_pin.sym} -30 -100 0 1 {name=l17 lab=vdd}
N -120 -100 -100 -100 {lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=l18 lab=vdd}
N -60 -70 -60 -40 {lab=cgate}
C {sym/pfet.sym} 40 -100 2 1 {name=Npg3 model=pmos_lvt nfin=1 l=21n m=1}
N 60 -130 60 -160 {lab=vdd}
C {lab_pin.sym} 60 -160 0 1 {name=l19 lab=vdd}
N 60 -100 90 -100 {lab=vdd}
C {lab_pin.sym} 90 -100 0 1 {name=l20 lab=vdd}
N 0 -100 20 -100 {lab=vdd}
C {lab_pin.sym} 0 -100 0 0 {name=l21 lab=vdd}
N 60 -70 60 -40 {lab=cgate}
N -180 -40 60 -40 {lab=cgate}
C {lab_wire.sym} 20 -40 0 0 {name=l22 lab=cgate}
C {capa.sym} 20 -10 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 20 20 0 1 {name=l23 lab=vss}
C {sym/nfet.sym} -200 20 0 0 {name=Nng1 model=nmos_lvt nfin=1 l=21n m=1}
N -180 -40 -180 -10 {lab=cgate}
N -180 20 -150 20 {lab=vss}
C {lab_pin.sym} -150 20 0 1 {name=l24 lab=vss}
N -260 20 -220 20 {lab=cdly2}
C {sym/nfet.sym} -200 120 0 0 {name=Nng2 model=nmos_lvt nfin=1 l=21n m=1}
N -180 50 -180 90 {lab=cs1}
N -180 120 -150 120 {lab=vss}
C {lab_pin.sym} -150 120 0 1 {name=l25 lab=vss}
N -240 120 -220 120 {lab=vdd}
C {lab_pin.sym} -240 120 0 0 {name=l26 lab=vdd}
N -180 90 -240 90 {lab=cs1}
C {lab_wire.sym} -240 90 0 0 {name=l27 lab=cs1}
C {capa.sym} -240 120 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -240 150 0 1 {name=l28 lab=vss}
C {sym/nfet.sym} -200 220 0 0 {name=Nng3 model=nmos_lvt nfin=1 l=21n m=1}
N -180 150 -180 190 {lab=cs2}
N -180 220 -150 220 {lab=vss}
C {lab_pin.sym} -150 220 0 1 {name=l29 lab=vss}
N -240 220 -220 220 {lab=vdd}
C {lab_pin.sym} -240 220 0 0 {name=l30 lab=vdd}
N -180 190 -240 190 {lab=cs2}
C {lab_wire.sym} -240 190 0 0 {name=l31 lab=cs2}
C {capa.sym} -240 220 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} -240 250 0 1 {name=l32 lab=vss}
N -180 250 -180 280 {lab=vss}
C {lab_pin.sym} -180 280 0 1 {name=l33 lab=vss}
N -260 -50 -260 20 {lab=cdly2}
N -260 -100 -260 -50 {lab=cdly2}
T {pass gate copy} 100 -200 0 0 0.2 0.2 {}
C {sym/nfet.sym} 120 -20 0 0 {name=Nnt model=nmos_lvt nfin=1 l=21n m=1}
C {sym/pfet.sym} 260 -20 0 0 {name=Npt model=pmos_lvt nfin=1 l=21n m=1}
N 60 -40 60 -50 {lab=cgate}
N 60 -50 280 -50 {lab=cgate}
N 140 10 280 10 {lab=cdel}
N 280 10 280 60 {lab=cdel}
N 80 -20 100 -20 {lab=vdd}
C {lab_pin.sym} 80 -20 0 0 {name=l34 lab=vdd}
N 140 -20 170 -20 {lab=vss}
C {lab_pin.sym} 170 -20 0 1 {name=l35 lab=vss}
N 220 -20 240 -20 {lab=vss}
C {lab_pin.sym} 220 -20 0 0 {name=l36 lab=vss}
N 280 -20 310 -20 {lab=vdd}
C {lab_pin.sym} 310 -20 0 1 {name=l37 lab=vdd}
C {lab_wire.sym} 280 60 0 0 {name=l38 lab=cdel}
C {capa.sym} 280 90 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 280 120 0 1 {name=l39 lab=vss}
T {3 fins: two flip-flop clocks, the pulse driver's fanout} 340 -200 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 -100 2 1 {name=Npc model=pmos_lvt nfin=3 l=21n m=1}
C {sym/nfet.sym} 420 0 0 0 {name=Nnc model=nmos_lvt nfin=3 l=21n m=1}
N 440 -130 440 -160 {lab=vdd}
C {lab_pin.sym} 440 -160 0 1 {name=l40 lab=vdd}
N 440 -100 470 -100 {lab=vdd}
C {lab_pin.sym} 470 -100 0 1 {name=l41 lab=vdd}
N 440 0 470 0 {lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l42 lab=vss}
N 440 30 440 60 {lab=vss}
C {lab_pin.sym} 440 60 0 1 {name=l43 lab=vss}
N 440 -70 440 -30 {lab=clk}
N 400 -100 400 0 {lab=cdel}
N 400 -50 360 -50 {lab=cdel}
N 440 -50 500 -50 {lab=clk}
N 280 60 340 60 {lab=cdel}
N 340 60 340 -50 {lab=cdel}
N 340 -50 360 -50 {lab=cdel}
N 500 -50 560 -50 {lab=clk}
C {lab_wire.sym} 500 -50 0 0 {name=l44 lab=clk}
C {capa.sym} 500 -20 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 500 10 0 1 {name=l45 lab=vss}
T {skewed 1:8: trips at 0.23 to 0.27 V, the ring mid-swing, not vdd/2} 340 260 0 0 0.2 0.2 {}
C {sym/pfet.sym} 420 300 2 1 {name=Npk model=pmos_lvt nfin=1 l=21n m=1}
C {sym/nfet.sym} 420 400 0 0 {name=Nnk model=nmos_lvt nfin=8 l=21n m=1}
N 440 270 440 240 {lab=vdd}
C {lab_pin.sym} 440 240 0 1 {name=l46 lab=vdd}
N 440 300 470 300 {lab=vdd}
C {lab_pin.sym} 470 300 0 1 {name=l47 lab=vdd}
N 440 400 470 400 {lab=vss}
C {lab_pin.sym} 470 400 0 1 {name=l48 lab=vss}
N 440 430 440 460 {lab=vss}
C {lab_pin.sym} 440 460 0 1 {name=l49 lab=vss}
N 440 330 440 370 {lab=ph0b}
N 400 300 400 400 {lab=ph0}
N 400 350 360 350 {lab=ph0}
N 440 350 500 350 {lab=ph0b}
C {lab_pin.sym} 360 350 0 0 {name=l50 lab=ph0}
C {lab_wire.sym} 500 350 0 0 {name=l51 lab=ph0b}
C {capa.sym} 500 380 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 500 410 0 1 {name=l52 lab=vss}
C {sym/dffhqn.sym} 700 200 0 0 {name=Xlead}
C {sym/dffhqn.sym} 700 500 0 0 {name=Xquad}
N 620 160 590 160 {lab=vss}
C {lab_pin.sym} 590 160 0 0 {name=l53 lab=vss}
N 620 180 590 180 {lab=vdd}
C {lab_pin.sym} 590 180 0 0 {name=l54 lab=vdd}
N 620 200 560 200 {lab=clk}
N 620 460 590 460 {lab=vss}
C {lab_pin.sym} 590 460 0 0 {name=l55 lab=vss}
N 620 480 590 480 {lab=vdd}
C {lab_pin.sym} 590 480 0 0 {name=l56 lab=vdd}
N 620 500 560 500 {lab=clk}
N 560 -50 560 500 {lab=clk}
N 500 350 500 220 {lab=ph0b}
N 500 220 620 220 {lab=ph0b}
N 620 520 560 520 {lab=ph2}
C {lab_pin.sym} 560 520 0 0 {name=l57 lab=ph2}
N 780 200 860 200 {lab=lead}
C {lab_pin.sym} 860 200 0 1 {name=l58 lab=lead}
T {QN back to sampled polarity} 860 420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 900 460 2 1 {name=Npq model=pmos_lvt nfin=1 l=21n m=1}
C {sym/nfet.sym} 900 560 0 0 {name=Nnq model=nmos_lvt nfin=1 l=21n m=1}
N 920 430 920 400 {lab=vdd}
C {lab_pin.sym} 920 400 0 1 {name=l59 lab=vdd}
N 920 460 950 460 {lab=vdd}
C {lab_pin.sym} 950 460 0 1 {name=l60 lab=vdd}
N 920 560 950 560 {lab=vss}
C {lab_pin.sym} 950 560 0 1 {name=l61 lab=vss}
N 920 590 920 620 {lab=vss}
C {lab_pin.sym} 920 620 0 1 {name=l62 lab=vss}
N 920 490 920 530 {lab=quad}
N 880 460 880 560 {lab=quadn}
N 880 510 840 510 {lab=quadn}
N 920 510 980 510 {lab=quad}
N 780 500 830 500 {lab=quadn}
N 830 500 830 510 {lab=quadn}
N 830 510 840 510 {lab=quadn}
C {lab_wire.sym} 830 500 0 0 {name=l63 lab=quadn}
C {capa.sym} 830 530 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 830 560 0 1 {name=l64 lab=vss}
C {capa.sym} 820 230 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 820 260 0 1 {name=l65 lab=vss}
N 980 510 1020 510 {lab=quad}
C {lab_pin.sym} 1020 510 0 1 {name=l66 lab=quad}
C {capa.sym} 980 540 0 0 {name=Cw11 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 980 570 0 1 {name=l67 lab=vss}

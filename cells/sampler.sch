v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=pulse}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=pulseb}
C {opin.sym} -400 -180 0 0 {name=p7 lab=vsp}
C {opin.sym} -400 -160 0 0 {name=p8 lab=vsn}
T {AC coupling: the ring sees about 1.5 fF} -40 -75 0 0 0.2 0.2 {}
C {capa.sym} 0 0 0 0 {name=Ccp value=\{6f*cscale\} m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=cinp}
T {self-bias at the trip point, 1 ns to settle} 220 -75 0 0 0.2 0.2 {}
C {res.sym} 260 0 0 0 {name=Rfp value=\{200k*rscale\} m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=cinp}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=midp}
T {4 fins: first stage, light on the ring} 480 -75 0 0 0.2 0.2 {}
C {sym/pfet.sym} 520 0 0 0 {name=Np1p model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=midp}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=cinp}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 780 0 0 0 {name=Nn1p model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=midp}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=cinp}
C {lab_pin.sym} 800 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=vss}
T {24 fins: with the switch, about 6 ps on the hold capacitor} 1000 -75 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1040 0 0 0 {name=Np2p model=pmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 lab=drivep}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=midp}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 1300 0 0 0 {name=Nn2p model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1320 -30 0 0 {name=l17 lab=drivep}
C {lab_pin.sym} 1280 0 0 0 {name=l18 lab=midp}
C {lab_pin.sym} 1320 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l20 lab=vss}
T {24 + 24 fins: Ron x Ch under tau_p/4 at mid-rail} -40 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 0 220 0 0 {name=Nsnp model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=drivep}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=pulse}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=vsp}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vss}
C {sym/pfet.sym} 260 220 0 0 {name=Nspp model=pmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 280 190 0 0 {name=l25 lab=drivep}
C {lab_pin.sym} 240 220 0 0 {name=l26 lab=pulseb}
C {lab_pin.sym} 280 250 0 0 {name=l27 lab=vsp}
C {lab_pin.sym} 280 220 0 0 {name=l28 lab=vdd}
T {half-size dummies take back the channel charge} 480 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 520 220 0 0 {name=Ndnp model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 540 190 0 0 {name=l29 lab=vsp}
C {lab_pin.sym} 500 220 0 0 {name=l30 lab=pulseb}
C {lab_pin.sym} 540 250 0 0 {name=l31 lab=vsp}
C {lab_pin.sym} 540 220 0 0 {name=l32 lab=vss}
C {sym/pfet.sym} 780 220 0 0 {name=Ndpp model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 800 190 0 0 {name=l33 lab=vsp}
C {lab_pin.sym} 760 220 0 0 {name=l34 lab=pulse}
C {lab_pin.sym} 800 250 0 0 {name=l35 lab=vsp}
C {lab_pin.sym} 800 220 0 0 {name=l36 lab=vdd}
T {reset to vss between pulses: no memory of the last sample} 1000 145 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1040 220 0 0 {name=Nrsp model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1060 190 0 0 {name=l37 lab=vsp}
C {lab_pin.sym} 1020 220 0 0 {name=l38 lab=pulseb}
C {lab_pin.sym} 1060 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l40 lab=vss}
T {10 fF: tracks within the pulse, kT/C noise under 1 mV} 1260 145 0 0 0.2 0.2 {}
C {capa.sym} 1300 220 0 0 {name=Chp value=\{10f*cscale\} m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l41 lab=vsp}
C {lab_pin.sym} 1300 250 0 0 {name=l42 lab=vss}
C {capa.sym} 0 440 0 0 {name=Ccn value=\{6f*cscale\} m=1}
C {lab_pin.sym} 0 410 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 0 470 0 0 {name=l44 lab=cinn}
C {res.sym} 260 440 0 0 {name=Rfn value=\{200k*rscale\} m=1}
C {lab_pin.sym} 260 410 0 0 {name=l45 lab=cinn}
C {lab_pin.sym} 260 470 0 0 {name=l46 lab=midn}
C {sym/pfet.sym} 520 440 0 0 {name=Np1n model=pmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 540 410 0 0 {name=l47 lab=midn}
C {lab_pin.sym} 500 440 0 0 {name=l48 lab=cinn}
C {lab_pin.sym} 540 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 540 440 0 0 {name=l50 lab=vdd}
C {sym/nfet.sym} 780 440 0 0 {name=Nn1n model=nmos_lvt nfin=4 l=21n}
C {lab_pin.sym} 800 410 0 0 {name=l51 lab=midn}
C {lab_pin.sym} 760 440 0 0 {name=l52 lab=cinn}
C {lab_pin.sym} 800 470 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 800 440 0 0 {name=l54 lab=vss}
C {sym/pfet.sym} 1040 440 0 0 {name=Np2n model=pmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1060 410 0 0 {name=l55 lab=driven}
C {lab_pin.sym} 1020 440 0 0 {name=l56 lab=midn}
C {lab_pin.sym} 1060 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l58 lab=vdd}
C {sym/nfet.sym} 1300 440 0 0 {name=Nn2n model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 1320 410 0 0 {name=l59 lab=driven}
C {lab_pin.sym} 1280 440 0 0 {name=l60 lab=midn}
C {lab_pin.sym} 1320 470 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1320 440 0 0 {name=l62 lab=vss}
C {sym/nfet.sym} 0 660 0 0 {name=Nsnn model=nmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=driven}
C {lab_pin.sym} -20 660 0 0 {name=l64 lab=pulse}
C {lab_pin.sym} 20 690 0 0 {name=l65 lab=vsn}
C {lab_pin.sym} 20 660 0 0 {name=l66 lab=vss}
C {sym/pfet.sym} 260 660 0 0 {name=Nspn model=pmos_lvt nfin=24 l=21n}
C {lab_pin.sym} 280 630 0 0 {name=l67 lab=driven}
C {lab_pin.sym} 240 660 0 0 {name=l68 lab=pulseb}
C {lab_pin.sym} 280 690 0 0 {name=l69 lab=vsn}
C {lab_pin.sym} 280 660 0 0 {name=l70 lab=vdd}
C {sym/nfet.sym} 520 660 0 0 {name=Ndnn model=nmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 540 630 0 0 {name=l71 lab=vsn}
C {lab_pin.sym} 500 660 0 0 {name=l72 lab=pulseb}
C {lab_pin.sym} 540 690 0 0 {name=l73 lab=vsn}
C {lab_pin.sym} 540 660 0 0 {name=l74 lab=vss}
C {sym/pfet.sym} 780 660 0 0 {name=Ndpn model=pmos_lvt nfin=12 l=21n}
C {lab_pin.sym} 800 630 0 0 {name=l75 lab=vsn}
C {lab_pin.sym} 760 660 0 0 {name=l76 lab=pulse}
C {lab_pin.sym} 800 690 0 0 {name=l77 lab=vsn}
C {lab_pin.sym} 800 660 0 0 {name=l78 lab=vdd}
C {sym/nfet.sym} 1040 660 0 0 {name=Nrsn model=nmos_lvt nfin=1 l=21n}
C {lab_pin.sym} 1060 630 0 0 {name=l79 lab=vsn}
C {lab_pin.sym} 1020 660 0 0 {name=l80 lab=pulseb}
C {lab_pin.sym} 1060 690 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l82 lab=vss}
C {capa.sym} 1300 660 0 0 {name=Chn value=\{10f*cscale\} m=1}
C {lab_pin.sym} 1300 630 0 0 {name=l83 lab=vsn}
C {lab_pin.sym} 1300 690 0 0 {name=l84 lab=vss}
C {capa.sym} 0 880 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 850 0 0 {name=l85 lab=cinp}
C {lab_pin.sym} 0 910 0 0 {name=l86 lab=vss}
C {capa.sym} 260 880 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 850 0 0 {name=l87 lab=midp}
C {lab_pin.sym} 260 910 0 0 {name=l88 lab=vss}
C {capa.sym} 520 880 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 520 850 0 0 {name=l89 lab=drivep}
C {lab_pin.sym} 520 910 0 0 {name=l90 lab=vss}
C {capa.sym} 780 880 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 780 850 0 0 {name=l91 lab=vsp}
C {lab_pin.sym} 780 910 0 0 {name=l92 lab=vss}
C {capa.sym} 1040 880 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1040 850 0 0 {name=l93 lab=cinn}
C {lab_pin.sym} 1040 910 0 0 {name=l94 lab=vss}
C {capa.sym} 1300 880 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1300 850 0 0 {name=l95 lab=midn}
C {lab_pin.sym} 1300 910 0 0 {name=l96 lab=vss}
C {capa.sym} 0 1100 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l97 lab=driven}
C {lab_pin.sym} 0 1130 0 0 {name=l98 lab=vss}
C {capa.sym} 260 1100 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 260 1070 0 0 {name=l99 lab=vsn}
C {lab_pin.sym} 260 1130 0 0 {name=l100 lab=vss}

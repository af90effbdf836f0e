v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 0 0 0 {name=p3 lab=ref}
C {ipin.sym} 1380 100 0 0 {name=p4 lab=en}
C {opin.sym} 2260 0 0 0 {name=p5 lab=pulse}
C {opin.sym} 2260 -400 0 0 {name=p6 lab=pulseb}
C {opin.sym} 460 300 0 0 {name=p7 lab=refb}
N -160 0 0 0 {lab=ref}
T {2 fins: light load on the 100 ohm reference line} -40 -160 0 0 0.2 0.2 {}
C {sym/pfet.sym} 20 -50 2 1 {name=Npin model=pmos_lvt nfin=2 l=21n}
C {sym/nfet.sym} 20 50 0 0 {name=Nnin model=nmos_lvt nfin=2 l=21n}
N 0 -50 0 0 {lab=ref}
N 0 0 0 50 {lab=ref}
N 40 -20 40 0 {lab=refn}
N 40 0 40 20 {lab=refn}
N 40 -50 70 -50 {lab=vdd}
C {lab_pin.sym} 70 -50 0 1 {name=l1 lab=vdd}
N 40 50 70 50 {lab=vss}
C {lab_pin.sym} 70 50 0 1 {name=l2 lab=vss}
N 40 -80 40 -100 {lab=vdd}
C {lab_pin.sym} 40 -100 0 1 {name=l3 lab=vdd}
N 40 80 40 100 {lab=vss}
C {lab_pin.sym} 40 100 0 1 {name=l4 lab=vss}
N 40 0 100 0 {lab=refn}
N 100 0 200 0 {lab=refn}
N 100 0 100 300 {lab=refn}
N 100 300 150 300 {lab=refn}
N 150 300 200 300 {lab=refn}
C {capa.sym} 150 330 0 0 {name=Cw1 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 150 360 0 0 {name=l5 lab=vss}
T {2 fins: same as the refb driver so both edges match} 160 -190 0 0 0.2 0.2 {}
C {sym/pfet.sym} 220 -50 2 1 {name=Npr model=pmos_lvt nfin=2 l=21n}
C {sym/nfet.sym} 220 50 0 0 {name=Nnr model=nmos_lvt nfin=2 l=21n}
N 200 -50 200 0 {lab=refn}
N 200 0 200 50 {lab=refn}
N 240 -20 240 0 {lab=rint}
N 240 0 240 20 {lab=rint}
N 240 -50 270 -50 {lab=vdd}
C {lab_pin.sym} 270 -50 0 1 {name=l6 lab=vdd}
N 240 50 270 50 {lab=vss}
C {lab_pin.sym} 270 50 0 1 {name=l7 lab=vss}
N 240 -80 240 -100 {lab=vdd}
C {lab_pin.sym} 240 -100 0 1 {name=l8 lab=vdd}
N 240 80 240 100 {lab=vss}
C {lab_pin.sym} 240 100 0 1 {name=l9 lab=vss}
T {2 fins: refb drives flip-flop clocks} 160 420 0 0 0.2 0.2 {}
C {sym/pfet.sym} 220 250 2 1 {name=Npb model=pmos_lvt nfin=2 l=21n}
C {sym/nfet.sym} 220 350 0 0 {name=Nnb model=nmos_lvt nfin=2 l=21n}
N 200 250 200 300 {lab=refn}
N 200 300 200 350 {lab=refn}
N 240 280 240 300 {lab=refb}
N 240 300 240 320 {lab=refb}
N 240 250 270 250 {lab=vdd}
C {lab_pin.sym} 270 250 0 1 {name=l10 lab=vdd}
N 240 350 270 350 {lab=vss}
C {lab_pin.sym} 270 350 0 1 {name=l11 lab=vss}
N 240 220 240 200 {lab=vdd}
C {lab_pin.sym} 240 200 0 1 {name=l12 lab=vdd}
N 240 380 240 400 {lab=vss}
C {lab_pin.sym} 240 400 0 1 {name=l13 lab=vss}
N 240 300 320 300 {lab=refb}
N 320 300 460 300 {lab=refb}
C {capa.sym} 320 330 0 0 {name=Cw3 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 320 360 0 0 {name=l14 lab=vss}
N 240 0 320 0 {lab=rint}
N 320 0 400 0 {lab=rint}
C {capa.sym} 320 30 0 0 {name=Cw2 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=vss}
T {three loaded stages, odd so that dlyb is rint inverted} 400 -190 0 0 0.2 0.2 {}
T {and the load, not the wire, sets the pulse width} 400 -170 0 0 0.2 0.2 {}
C {pulser_stage.sym} 480 0 0 0 {name=xd1}
C {lab_pin.sym} 480 -80 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 480 80 0 1 {name=l17 lab=vss}
C {pulser_stage.sym} 720 0 0 0 {name=xd2}
C {lab_pin.sym} 720 -80 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 80 0 1 {name=l19 lab=vss}
C {pulser_stage.sym} 960 0 0 0 {name=xd3}
C {lab_pin.sym} 960 -80 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 960 80 0 1 {name=l21 lab=vss}
N 560 0 640 0 {lab=dly1}
N 800 0 880 0 {lab=dly2}
N 1040 0 1300 0 {lab=dlyb}
N 1300 0 1560 0 {lab=dlyb}
N 1300 0 1300 -200 {lab=dlyb}
N 1300 -200 1320 -200 {lab=dlyb}
T {nand3: rint on top of the stack, it starts the pulse} 1180 -330 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1220 -200 2 1 {name=Npg1 model=pmos_lvt nfin=3 l=21n}
N 1240 -230 1240 -260 {lab=vdd}
N 1240 -200 1270 -200 {lab=vdd}
C {lab_pin.sym} 1270 -200 0 1 {name=l22 lab=vdd}
N 1240 -170 1240 -130 {lab=pgate}
C {sym/pfet.sym} 1340 -200 2 1 {name=Npg2 model=pmos_lvt nfin=3 l=21n}
N 1360 -230 1360 -260 {lab=vdd}
N 1360 -200 1390 -200 {lab=vdd}
C {lab_pin.sym} 1390 -200 0 1 {name=l23 lab=vdd}
N 1360 -170 1360 -130 {lab=pgate}
C {sym/pfet.sym} 1460 -200 2 1 {name=Npg3 model=pmos_lvt nfin=3 l=21n}
N 1480 -230 1480 -260 {lab=vdd}
N 1480 -200 1510 -200 {lab=vdd}
C {lab_pin.sym} 1510 -200 0 1 {name=l24 lab=vdd}
N 1480 -170 1480 -130 {lab=pgate}
C {lab_pin.sym} 1200 -200 0 0 {name=l25 lab=rint}
N 1240 -260 1360 -260 {lab=vdd}
N 1360 -260 1480 -260 {lab=vdd}
N 1480 -260 1520 -260 {lab=vdd}
C {lab_pin.sym} 1520 -260 0 1 {name=l26 lab=vdd}
N 1180 -130 1240 -130 {lab=pgate}
N 1240 -130 1360 -130 {lab=pgate}
N 1360 -130 1480 -130 {lab=pgate}
N 1480 -130 1600 -130 {lab=pgate}
N 1600 -130 1660 -130 {lab=pgate}
N 1660 -130 1740 -130 {lab=pgate}
N 1740 -130 1840 -130 {lab=pgate}
C {capa.sym} 1180 -100 0 0 {name=Cw4 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1180 -70 0 0 {name=l27 lab=vss}
C {sym/nfet.sym} 1580 -100 0 0 {name=Nng1 model=nmos_lvt nfin=4 l=21n}
N 1600 -100 1630 -100 {lab=vss}
C {lab_pin.sym} 1630 -100 0 1 {name=l28 lab=vss}
C {sym/nfet.sym} 1580 0 0 0 {name=Nng2 model=nmos_lvt nfin=4 l=21n}
N 1600 0 1630 0 {lab=vss}
C {lab_pin.sym} 1630 0 0 1 {name=l29 lab=vss}
C {sym/nfet.sym} 1580 100 0 0 {name=Nng3 model=nmos_lvt nfin=4 l=21n}
N 1600 100 1630 100 {lab=vss}
C {lab_pin.sym} 1630 100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1560 -100 0 0 {name=l31 lab=rint}
N 1600 -70 1600 -50 {lab=ns1}
N 1600 -50 1600 -30 {lab=ns1}
N 1600 -50 1680 -50 {lab=ns1}
C {capa.sym} 1680 -20 0 0 {name=Cw5 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1680 10 0 0 {name=l32 lab=vss}
N 1600 30 1600 50 {lab=ns2}
N 1600 50 1600 70 {lab=ns2}
N 1600 50 1680 50 {lab=ns2}
C {capa.sym} 1680 80 0 0 {name=Cw6 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1680 110 0 0 {name=l33 lab=vss}
N 1600 130 1600 150 {lab=vss}
C {lab_pin.sym} 1600 150 0 1 {name=l34 lab=vss}
N 1380 100 1420 100 {lab=en}
N 1420 100 1560 100 {lab=en}
N 1420 100 1420 -200 {lab=en}
N 1420 -200 1440 -200 {lab=en}
T {always-on pass gate: one inverter delay} 1700 -330 0 0 0.2 0.2 {}
C {sym/nfet.sym} 1720 -100 0 0 {name=Nnt model=nmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1700 -100 0 0 {name=l35 lab=vdd}
N 1740 -100 1770 -100 {lab=vss}
C {lab_pin.sym} 1770 -100 0 1 {name=l36 lab=vss}
C {sym/pfet.sym} 1820 -100 0 0 {name=Npt model=pmos_lvt nfin=8 l=21n}
C {lab_pin.sym} 1800 -100 0 0 {name=l37 lab=vss}
N 1840 -100 1870 -100 {lab=vdd}
C {lab_pin.sym} 1870 -100 0 1 {name=l38 lab=vdd}
N 1740 -70 1740 -40 {lab=pdel}
N 1740 -40 1790 -40 {lab=pdel}
N 1790 -40 1840 -40 {lab=pdel}
N 1840 -40 1900 -40 {lab=pdel}
N 1900 -40 1900 0 {lab=pdel}
N 1900 0 1940 0 {lab=pdel}
N 1840 -70 1840 -40 {lab=pdel}
C {lab_wire.sym} 100 150 0 0 {name=l39 lab=refn}
C {lab_wire.sym} 360 0 0 0 {name=l40 lab=rint}
C {lab_wire.sym} 600 0 0 0 {name=l41 lab=dly1}
C {lab_wire.sym} 840 0 0 0 {name=l42 lab=dly2}
C {lab_wire.sym} 1100 0 0 0 {name=l43 lab=dlyb}
C {lab_wire.sym} 1540 -130 0 0 {name=l44 lab=pgate}
C {lab_wire.sym} 1640 -50 0 0 {name=l45 lab=ns1}
C {lab_wire.sym} 1640 50 0 0 {name=l46 lab=ns2}
C {lab_wire.sym} 1870 -40 0 0 {name=l47 lab=pdel}
C {lab_wire.sym} 2070 -400 0 0 {name=l48 lab=pmid}
C {capa.sym} 1790 -10 0 0 {name=Cw7 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 1790 20 0 0 {name=l49 lab=vss}
T {24 fins: sampler and gm gates, about 9 fF} 1920 130 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1960 -50 2 1 {name=Npo model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 1960 50 0 0 {name=Nno model=nmos_lvt nfin=24 l=21n}
N 1940 -50 1940 0 {lab=pdel}
N 1940 0 1940 50 {lab=pdel}
N 1980 -20 1980 0 {lab=pulse}
N 1980 0 1980 20 {lab=pulse}
N 1980 -50 2010 -50 {lab=vdd}
C {lab_pin.sym} 2010 -50 0 1 {name=l50 lab=vdd}
N 1980 50 2010 50 {lab=vss}
C {lab_pin.sym} 2010 50 0 1 {name=l51 lab=vss}
N 1980 -80 1980 -100 {lab=vdd}
C {lab_pin.sym} 1980 -100 0 1 {name=l52 lab=vdd}
N 1980 80 1980 100 {lab=vss}
C {lab_pin.sym} 1980 100 0 1 {name=l53 lab=vss}
N 1980 0 2060 0 {lab=pulse}
N 2060 0 2260 0 {lab=pulse}
C {capa.sym} 2060 30 0 0 {name=Cw9 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2060 60 0 0 {name=l54 lab=vss}
N 1660 -130 1660 -400 {lab=pgate}
N 1660 -400 1940 -400 {lab=pgate}
T {pulseb predriver} 1900 -560 0 0 0.2 0.2 {}
C {sym/pfet.sym} 1960 -450 2 1 {name=Npm model=pmos_lvt nfin=8 l=21n}
C {sym/nfet.sym} 1960 -350 0 0 {name=Nnm model=nmos_lvt nfin=8 l=21n}
N 1940 -450 1940 -400 {lab=pgate}
N 1940 -400 1940 -350 {lab=pgate}
N 1980 -420 1980 -400 {lab=pmid}
N 1980 -400 1980 -380 {lab=pmid}
N 1980 -450 2010 -450 {lab=vdd}
C {lab_pin.sym} 2010 -450 0 1 {name=l55 lab=vdd}
N 1980 -350 2010 -350 {lab=vss}
C {lab_pin.sym} 2010 -350 0 1 {name=l56 lab=vss}
N 1980 -480 1980 -500 {lab=vdd}
C {lab_pin.sym} 1980 -500 0 1 {name=l57 lab=vdd}
N 1980 -320 1980 -300 {lab=vss}
C {lab_pin.sym} 1980 -300 0 1 {name=l58 lab=vss}
N 1980 -400 2040 -400 {lab=pmid}
N 2040 -400 2100 -400 {lab=pmid}
C {capa.sym} 2040 -370 0 0 {name=Cw8 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2040 -340 0 0 {name=l59 lab=vss}
T {24 fins: sampler gates, about 7 fF} 2080 -560 0 0 0.2 0.2 {}
C {sym/pfet.sym} 2120 -450 2 1 {name=Npob model=pmos_lvt nfin=24 l=21n}
C {sym/nfet.sym} 2120 -350 0 0 {name=Nnob model=nmos_lvt nfin=24 l=21n}
N 2100 -450 2100 -400 {lab=pmid}
N 2100 -400 2100 -350 {lab=pmid}
N 2140 -420 2140 -400 {lab=pulseb}
N 2140 -400 2140 -380 {lab=pulseb}
N 2140 -450 2170 -450 {lab=vdd}
C {lab_pin.sym} 2170 -450 0 1 {name=l60 lab=vdd}
N 2140 -350 2170 -350 {lab=vss}
C {lab_pin.sym} 2170 -350 0 1 {name=l61 lab=vss}
N 2140 -480 2140 -500 {lab=vdd}
C {lab_pin.sym} 2140 -500 0 1 {name=l62 lab=vdd}
N 2140 -320 2140 -300 {lab=vss}
C {lab_pin.sym} 2140 -300 0 1 {name=l63 lab=vss}
N 2140 -400 2200 -400 {lab=pulseb}
N 2200 -400 2260 -400 {lab=pulseb}
C {capa.sym} 2200 -370 0 0 {name=Cw10 value=\{0.15f*wscale\} m=1}
C {lab_pin.sym} 2200 -340 0 0 {name=l64 lab=vss}

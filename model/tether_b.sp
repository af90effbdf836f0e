* tether-clock behavioural loop: detector, filter, helper and slip detector around ring_b
* Digital nets use the XSPICE bridges with 1 ps delays, because their default is 1 ns.

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
.model holdsw sw vt={vdd/2} vh=0.02 ron=100 roff=1e13
.model presetsw sw vt={vdd/2} vh=0.02 ron={preset_ohms} roff=1e13

* Sampling detector and transconductor. Over the pulse window (win high, width 2 tlin) the
* gm gives its tail current with the sign of ph0 - ph4, so the charge per reference cycle is
* 2 itail tc for a ring crossing tc ahead of the window centre, and itail x 2 tlin once the
* crossing leaves the window. The tail per code is set from the measured Kpd.
.subckt detector_m vdd vss ph0 ph4 win gm0 gm1 gm2 en iout
+ i1=6u i2=12u i3=18u i4=24u i5=30u i6=36u i7=42u vsign=5m
bcode code vss v = (v(gm0,vss) > {vdd/2} ? 1 : 0) + (v(gm1,vss) > {vdd/2} ? 2 : 0)
+ + (v(gm2,vss) > {vdd/2} ? 4 : 0)
btail tail vss v = v(code) < 0.5 ? 0 : v(code) < 1.5 ? {i1} : v(code) < 2.5 ? {i2}
+ : v(code) < 3.5 ? {i3} : v(code) < 4.5 ? {i4} : v(code) < 5.5 ? {i5} : v(code) < 6.5 ? {i6} : {i7}
rcode code vss 1e9
rtail tail vss 1e9
bout vss iout i = v(tail) * (v(en,vss) > {vdd/2} ? 1 : 0) * min(max(v(win,vss)/v(vdd,vss), 0), 1)
+ * tanh((v(ph0,vss) - v(ph4,vss))/{vsign})
.ends detector_m

* Loop filter: C2 beside R1 + C1, then R3 into C3. hold opens the input; preset ties C1
* and C2 to vmid, vlo (vsel 1) or vhi (vsel 2).
.subckt filter_m vdd vss iin vctrl hold preset vsel0 vsel1 c1 c2
+ r1v=5k c1v=45p c2v=0.9p r3v=5k c3v=0.15p vmid=0.30 vlo=0.25 vhi=0.35
bholdb holdb vss v = v(vdd,vss) - v(hold,vss)
shold iin c2 holdb vss holdsw
rfloat iin vss 1e9
cc2 c2 vss {c2v}
rr1 c2 c1 {r1v}
cc1 c1 vss {c1v}
rr3 c2 vctrl {r3v}
cc3 vctrl vss {c3v}
btap tap vss v = v(vsel1,vss) > {vdd/2} ? {vhi} : v(vsel0,vss) > {vdd/2} ? {vlo} : {vmid}
spc1 c1 tap preset vss presetsw
spc2 c2 tap preset vss presetsw
.ends filter_m

* Frequency-locked helper: PFD of two flip-flops with a delayed reset, and a charge pump
* whose dead zone gates each pulse with its own copy delayed by tdead. A pulse of width w
* then gives icp (w - tdead). UP (ref ahead of div, ring slow) pulls vctrl down.
.subckt helper_m vdd vss refb div rstb en out icp=5u tdead=270p
arefd [refb div rstb] [refd divd rstd] to_digital
ahigh high pfdone
alow low pfdzero
aup high refd low reset up upb pfdff
adn high divd low reset dn dnb pfdff
aboth [up dn] both pfdand
areset [both rstn] reset pfdor
arstn rstd rstn pfdinv
aupd up upd deadline
adnd dn dnd deadline
aupg [up upd] upg pfdand
adng [dn dnd] dng pfdand
aout [upg dng] [upa dna] to_analog
bpump vss out i = {icp} * (v(en,vss) > {vdd/2} ? 1 : 0) * (v(dna,vss) - v(upa,vss)) / v(vdd,vss)
rupa upa vss 1e9
rdna dna vss 1e9
.model pfdone d_pullup
.model pfdzero d_pulldown
.model pfdff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model pfdand d_and rise_delay=15p fall_delay=15p
.model pfdor d_or rise_delay=15p fall_delay=15p
.model pfdinv d_inverter rise_delay=1p fall_delay=1p
.model deadline d_buffer rise_delay={tdead} fall_delay=1p
.ends helper_m

* Slip detector: ph0 (lead) and ph2 (quad) sampled at the lock crossing (slipck rising)
.subckt slipdet_m vdd vss slipck ph0 ph2 lead quad
asample [slipck ph0 ph2] [ck d0 d2] to_digital
azero zero slipzero
alead d0 ck zero zero leadq leadb slipff
aquad d2 ck zero zero quadq quadb slipff
aout [leadq quadq] [lead quad] to_analog
.model slipzero d_pulldown
.model slipff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.ends slipdet_m

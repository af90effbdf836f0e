* tether-clock behavioural stand-ins, port for port with the leaf cells
* The loop bench swaps any of them in by name (ring_b for ring, and so on) to bring the loop
* up one block at a time.

* quadrature oscillator with amplitude control; x = cos, y = sin of the ring phase
.subckt ring_b vdd vss vctrl band0 band1 band2 band3 band4 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ f0=4e9 kvco=-2e9 v0=0.3 swing=0.5 rout=200
cx x vss 1p
cy y vss 1p
bx vss x i = 1p*(-6.2832*({f0}+{kvco}*(v(vctrl)-{v0}))*v(y) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by vss y i = 1p*(6.2832*({f0}+{kvco}*(v(vctrl)-{v0}))*v(x) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
b0 o0 vss v = {swing/2}*(1 + v(x))
b1 o1 vss v = {swing/2}*(1 + 0.70711*v(x) + 0.70711*v(y))
b2 o2 vss v = {swing/2}*(1 + v(y))
b3 o3 vss v = {swing/2}*(1 - 0.70711*v(x) + 0.70711*v(y))
b4 o4 vss v = {swing/2}*(1 - v(x))
b5 o5 vss v = {swing/2}*(1 - 0.70711*v(x) - 0.70711*v(y))
b6 o6 vss v = {swing/2}*(1 - v(y))
b7 o7 vss v = {swing/2}*(1 + 0.70711*v(x) - 0.70711*v(y))
r0 o0 ph0 {rout}
r1 o1 ph1 {rout}
r2 o2 ph2 {rout}
r3 o3 ph3 {rout}
r4 o4 ph4 {rout}
r5 o5 ph5 {rout}
r6 o6 ph6 {rout}
r7 o7 ph7 {rout}
.ends ring_b

.subckt ringload_b vdd vss en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
.ends ringload_b

.subckt clkbuf_b vdd vss ph1 ph5 ph3 ph7 en ck_i ck_ib ck_q ck_qb
bi oi vss v = v(vdd)/2*(1 + tanh((v(ph1)-0.25)/0.03))
bib oib vss v = v(vdd)/2*(1 + tanh((v(ph5)-0.25)/0.03))
bq oq vss v = v(vdd)/2*(1 + tanh((v(ph3)-0.25)/0.03))
bqb oqb vss v = v(vdd)/2*(1 + tanh((v(ph7)-0.25)/0.03))
ri oi ck_i 50
rib oib ck_ib 50
rq oq ck_q 50
rqb oqb ck_qb 50
.ends clkbuf_b

* pulse from each rising reference edge, cut by a delayed copy
.subckt pulser_b vdd vss ref en pulse pulseb refb tau=40p
bref orefb vss v = v(vdd)/2*(1 + tanh((v(ref)-v(vdd)/2)/0.02))
rref orefb refb 50
tdelay orefb vss refd vss z0=100 td={tau}
rterm refd vss 100
bp opulse vss v = v(vdd)*(v(orefb)/v(vdd))*(1 - v(refd)/v(vdd))*(v(en) > v(vdd)/2 ? 1 : 0)
bpb opulseb vss v = v(vdd) - v(opulse)
rp opulse pulse 50
rpb opulseb pulseb 50
.ends pulser_b

.subckt sampler_b vdd vss inp inn pulse pulseb en vsp vsn
sp inp vsp pulse vss track
sn inn vsn pulse vss track
chp vsp vss 30f
chn vsn vss 30f
.model track sw vt=0.35 vh=0.01 ron=500 roff=1e12
.ends sampler_b

* pulse-gated transconductor: sources into iout while vsp > vsn
.subckt gm_b vdd vss vsp vsn pulse gm0 gm1 gm2 ibias en iout itail=24u vlin=0.05
rbias ibias vss 50k
bout vss iout i = {itail}*(v(en) > v(vdd)/2 ? 1 : 0)*(v(pulse)/v(vdd))*tanh((v(vsp)-v(vsn))/{vlin})
.ends gm_b

.subckt filter_b vdd vss iin vctrl vtune hold preset vsel0 vsel1 vmid vlo vhi ibhold
c2 iin vss {0.9p*cscale}
r1 iin mid {5k*rscale}
c1 mid vss {45p*cscale}
r3 iin vctrl {5k*rscale}
c3 vctrl vss {0.15p*cscale}
rtune vctrl vtune 1k
rhold ibhold vss 300k
.ends filter_b

* fixed divide by 16 in XSPICE, with explicit delays
.subckt divider_b vdd vss ck n0 n1 n2 n3 n4 rstb div
aadc [ck] [ckd] to_digital
acount ckd divd by16
adac [divd] [div] to_analog
.model to_digital adc_bridge in_low=0.2 in_high=0.3 rise_delay=1p fall_delay=1p
.model by16 d_fdiv div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.ends divider_b

.subckt pfd_b vdd vss ref div rstb up dn
rup up vss 10k
rdn dn vss 10k
.ends pfd_b

.subckt cp_b vdd vss up dn en ibias out
rbias ibias vss 60k
.ends cp_b

.subckt slipdet_b vdd vss refb ph0 ph2 lead quad
rlead lead vss 10k
rquad quad vss 10k
.ends slipdet_b

.subckt bias_b vdd vss en pre_en ibgm ibcp ibhold vmid vlo vhi
igm vdd ibgm 6u
icp vdd ibcp 5u
ihold vdd ibhold 1u
vmid vmid vss 0.30
vlo vlo vss 0.25
vhi vhi vss 0.35
.ends bias_b

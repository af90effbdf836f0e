* tether-clock behavioural loop: detector, filter, helper and slip detector around ring_m
* Ports named d_ are XSPICE digital nets. The bridges and gates carry explicit delays, because
* their default is 1 ns.

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sign adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
* hold opens its switch, so the control is taken from vss to hold
.model holdsw sw vt={-vdd/2} vh=0.02 ron=100 roff=1e13
.model tapsw sw vt={vdd/2} vh=0.02 ron=10 roff=1e13
.model presetsw sw vt={vdd/2} vh=0.02 ron={preset_ohms} roff=1e13

* Sampling detector and transconductor (detector.va). Over the pulse window (win high, width
* 2 tlin) the gm gives its tail current with the sign of ph0 - ph4, read from the ring's cos
* state, so the charge per reference cycle is 2 itail tc for a ring crossing tc ahead of the
* window centre, and itail x 2 tlin once the crossing leaves the window.
.model tether_detector_va tether_detector vth={vdd/2} vhigh={vdd}

* Loop filter: C2 beside R1 + C1, then R3 into C3. hold opens the input; preset ties C1
* and C2 to vmid, vlo (vsel 1) or vhi (vsel 2).
.subckt filter_m vss iin vctrl hold preset d_vsel0 d_vsel1 c1 c2
+ r1v=5k c1v=45p c2v=0.9p r3v=5k c3v=0.15p vmid=0.30 vlo=0.25 vhi=0.35
shold iin c2 vss hold holdsw
rfloat iin vss 1e9
cc2 c2 vss {c2v}
rr1 c2 c1 {r1v}
cc1 c1 vss {c1v}
rr3 c2 vctrl {r3v}
cc3 vctrl vss {c3v}
ainvert0 d_vsel0 sel0b tapinv
ainvert1 d_vsel1 sel1b tapinv
alow [d_vsel0 sel1b] pick_lo tapand
amid [sel0b sel1b] pick_mid tapand
aswitch [pick_mid pick_lo d_vsel1] [on_mid on_lo on_hi] to_analog
vvmid lmid vss {vmid}
vvlo llo vss {vlo}
vvhi lhi vss {vhi}
smid lmid tap on_mid vss tapsw
slo llo tap on_lo vss tapsw
shi lhi tap on_hi vss tapsw
rtap tap vss 1e9
spc1 c1 tap preset vss presetsw
spc2 c2 tap preset vss presetsw
.model tapinv d_inverter rise_delay=1p fall_delay=1p
.model tapand d_and rise_delay=1p fall_delay=1p
.ends filter_m

* Frequency-locked helper: PFD of two flip-flops with a delayed reset, and a charge pump
* whose dead zone gates each pulse with its own copy delayed by tdead. A pulse of width w
* then gives icp (w - tdead). UP (ref ahead of div) puts upsign icp into out, where upsign is
* the sign that the helper bench reads on the transistor PFD and pump as the top wires them.
.subckt helper_m vss d_refb d_div d_rstb d_en out icp=5u tdead=270p upsign=0
ahigh high pfdone
alow low pfdzero
aup high d_refb low reset up upb pfdff
adn high d_div low reset dn dnb pfdff
aboth [up dn] both pfdand
arstn d_rstb rstn pfdinv
areset [both rstn] reset pfdor
aupd up upd deadline
adnd dn dnd deadline
aupg [up upd d_en] upg pfdand
adng [dn dnd d_en] dng pfdand
aout [upg dng] [upa dna] to_analog
gpump vss out upa dna {upsign*icp/vdd}
.model pfdone d_pullup
.model pfdzero d_pulldown
.model pfdff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model pfdand d_and rise_delay=15p fall_delay=15p
.model pfdor d_or rise_delay=15p fall_delay=15p
.model pfdinv d_inverter rise_delay=1p fall_delay=1p
.model deadline d_buffer rise_delay={tdead} fall_delay=1p
.ends helper_m

* Slip detector: ph0 (lead) and ph2 (quad) sampled at the lock crossing, tlock after refb.
* d_ph0 and d_ph2 are the signs of the ring's cos and sin states.
.subckt slipdet_m d_refb d_ph0 d_ph2 d_lead d_quad tlock=40p
adelay d_refb ck lockdelay
azero zero slipzero
alead d_ph0 ck zero zero d_lead leadb slipff
aquad d_ph2 ck zero zero d_quad quadb slipff
.model lockdelay d_buffer rise_delay={tlock} fall_delay={tlock}
.model slipzero d_pulldown
.model slipff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.ends slipdet_m

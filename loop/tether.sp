* tether-clock top: the leaf cells wired into the sub-sampling loop
.subckt tether vdd vss ref en run gm_en cp_en rstb hold preset vsel0 vsel1 samp_en pre_en
+ band0 band1 band2 band3 band4 gm0 gm1 gm2 n0 n1 n2 n3 n4
+ ck_i ck_ib ck_q ck_qb refb div lead quad

* bias and preset levels
xbias vdd vss en pre_en ibgm ibcp ibhold vmid vlo vhi bias

* ring and clock buffers
xring vdd vss vtune band0 band1 band2 band3 band4 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
xclkbuf vdd vss ph1 ph5 ph3 ph7 en ck_i ck_ib ck_q ck_qb clkbuf
xringload vdd vss samp_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ringload

* sub-sampling detector
xpulser vdd vss ref en pulse pulseb refb pulser
xsampler vdd vss ph0 ph4 pulse pulseb samp_en vsp vsn sampler
xgm vdd vss vsp vsn pulse gm0 gm1 gm2 ibgm gm_en iin gm

* loop filter
xfilter vdd vss iin vctrl vtune hold preset vsel0 vsel1 vmid vlo vhi ibhold filter

* frequency-locked helper
xdivider vdd vss ph2 n0 n1 n2 n3 n4 rstb div divider
xpfd vdd vss refb div rstb up dn pfd
* Kvco is negative: up (refb ahead of div, ring slow) must take charge out of the filter,
* so it drives the pump's sink and dn its source
xcp vdd vss dn up cp_en ibcp iin cp

* slip detector
xslipdet vdd vss refb ph0 ph2 lead quad slipdet
.ends tether

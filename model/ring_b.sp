* tether-clock behavioural ring: Verilog-A oscillator core with rail-to-rail phase outputs
* The period model comes from .param lines tune_vref, tune_a0 to tune_a3, tune_b0 to tune_b3,
* tune_c1 to tune_c31, tune_vmin and tune_vmax, which the bench writes from the fit at its
* corner (spice_params in model/tuning.py). The deck must load tether_ring from ring.osdi
* (pre_osdi in .control, or osdi in .spiceinit).

.model tether_ring_va tether_ring

.subckt ring_b vdd vss vctrl band0 band1 band2 band3 band4 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ vref={tune_vref} a0={tune_a0} a1={tune_a1} a2={tune_a2} a3={tune_a3}
+ b0={tune_b0} b1={tune_b1} b2={tune_b2} b3={tune_b3} vmin={tune_vmin} vmax={tune_vmax}
+ c1={tune_c1} c2={tune_c2} c3={tune_c3} c4={tune_c4} c5={tune_c5} c6={tune_c6} c7={tune_c7} c8={tune_c8}
+ c9={tune_c9} c10={tune_c10} c11={tune_c11} c12={tune_c12} c13={tune_c13} c14={tune_c14} c15={tune_c15} c16={tune_c16}
+ c17={tune_c17} c18={tune_c18} c19={tune_c19} c20={tune_c20} c21={tune_c21} c22={tune_c22} c23={tune_c23} c24={tune_c24}
+ c25={tune_c25} c26={tune_c26} c27={tune_c27} c28={tune_c28} c29={tune_c29} c30={tune_c30} c31={tune_c31}
+ sharp=3 rout=300

* oscillator core; x and y are cos and sin of the ring phase, unit amplitude
ncore x y vctrl band0 band1 band2 band3 band4 run vss tether_ring_va
+ vref={vref} a0={a0} a1={a1} a2={a2} a3={a3} b0={b0} b1={b1} b2={b2} b3={b3}
+ vmin={vmin} vmax={vmax}
+ c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
+ c9={c9} c10={c10} c11={c11} c12={c12} c13={c13} c14={c14} c15={c15} c16={c16}
+ c17={c17} c18={c18} c19={c19} c20={c20} c21={c21} c22={c22} c23={c23} c24={c24}
+ c25={c25} c26={c26} c27={c27} c28={c28} c29={c29} c30={c30} c31={c31}

* Output stages: phase k lags ph0 by k x 45 degrees. With sharp = 3 an edge takes about
* an eighth of a period from 10 to 90 %, close to the inverter ring's own edges.
b0 o0 vss v = v(vdd,vss)*0.5*(1 + tanh({sharp}*v(x,vss)))
b1 o1 vss v = v(vdd,vss)*0.5*(1 + tanh({sharp}*(0.70711*v(x,vss) + 0.70711*v(y,vss))))
b2 o2 vss v = v(vdd,vss)*0.5*(1 + tanh({sharp}*v(y,vss)))
b3 o3 vss v = v(vdd,vss)*0.5*(1 + tanh({sharp}*(-0.70711*v(x,vss) + 0.70711*v(y,vss))))
b4 o4 vss v = v(vdd,vss)*0.5*(1 - tanh({sharp}*v(x,vss)))
b5 o5 vss v = v(vdd,vss)*0.5*(1 - tanh({sharp}*(0.70711*v(x,vss) + 0.70711*v(y,vss))))
b6 o6 vss v = v(vdd,vss)*0.5*(1 - tanh({sharp}*v(y,vss)))
b7 o7 vss v = v(vdd,vss)*0.5*(1 - tanh({sharp}*(-0.70711*v(x,vss) + 0.70711*v(y,vss))))

* drive resistance of a ring stage
r0 o0 ph0 {rout}
r1 o1 ph1 {rout}
r2 o2 ph2 {rout}
r3 o3 ph3 {rout}
r4 o4 ph4 {rout}
r5 o5 ph5 {rout}
r6 o6 ph6 {rout}
r7 o7 ph7 {rout}
.ends ring_b

* The core alone, for the model loop, which reads the states and not the phases
.subckt ring_m vss vctrl band0 band1 band2 band3 band4 run x y
+ vref={tune_vref} a0={tune_a0} a1={tune_a1} a2={tune_a2} a3={tune_a3}
+ b0={tune_b0} b1={tune_b1} b2={tune_b2} b3={tune_b3} vmin={tune_vmin} vmax={tune_vmax}
+ c1={tune_c1} c2={tune_c2} c3={tune_c3} c4={tune_c4} c5={tune_c5} c6={tune_c6} c7={tune_c7} c8={tune_c8}
+ c9={tune_c9} c10={tune_c10} c11={tune_c11} c12={tune_c12} c13={tune_c13} c14={tune_c14} c15={tune_c15} c16={tune_c16}
+ c17={tune_c17} c18={tune_c18} c19={tune_c19} c20={tune_c20} c21={tune_c21} c22={tune_c22} c23={tune_c23} c24={tune_c24}
+ c25={tune_c25} c26={tune_c26} c27={tune_c27} c28={tune_c28} c29={tune_c29} c30={tune_c30} c31={tune_c31}
+ wstop=0
ncore x y vctrl band0 band1 band2 band3 band4 run vss tether_ring_va
+ vref={vref} a0={a0} a1={a1} a2={a2} a3={a3} b0={b0} b1={b1} b2={b2} b3={b3}
+ vmin={vmin} vmax={vmax}
+ c1={c1} c2={c2} c3={c3} c4={c4} c5={c5} c6={c6} c7={c7} c8={c8}
+ c9={c9} c10={c10} c11={c11} c12={c12} c13={c13} c14={c14} c15={c15} c16={c16}
+ c17={c17} c18={c18} c19={c19} c20={c20} c21={c21} c22={c22} c23={c23} c24={c24}
+ c25={c25} c26={c26} c27={c27} c28={c28} c29={c29} c30={c30} c31={c31} wstop={wstop}
.ends ring_m

# Standby bench: metastable latches and a stiff enable

## Symptom

The leakage sweep of the held filter at 125 C reported 1 mA from the supply at its first point, with ph0 and ph4 both at 0.34 V. A `.nodeset` on the ring phases and then 100 Mohm pulls on them gave the same point.

The power transient stopped with "timestep too small" on node en at the first reference edge, at tt when its maximum step was raised from 5 to 10 ps, and at ff at 5 ps as well. Neither 1 fF nor 5 fF on every logic net, nor 10 fF on en, helped at ff.

## Cause

With run low each ring stage is a pair of cross-coupled inverters, and an operating point is free to land on their metastable point, which is a true solution of the DC equations. A weak pull only moves that solution a little, and the nodeset was not kept through the sweep's first point.

The node it named was not the cause. With en tied by a source the run stopped at the same instant on run, the next pin driven through 100 ohm. Something at that edge drives the error estimate up, and it lands on whichever pin hangs on a resistor with only its gate load.

## Fix

The leakage deck holds the low node of each latch at 0 V with a source, so only the latched solution exists. The sources load the ring nodes alone, never vctrl. The standby levels of the logic are static, so the bench ties each to its rail with a source, as the loop bench does, and runs with Gear at a 5 ps maximum step. The reference keeps its 100 ohm source and 20 ps edges. Of the other cures tried at ff, a 2 ps step and a reltol of 1e-4 ran past the edge but took the run over 10 minutes, and trap rings on the kit flip-flops in the whole loop.

## Open at ff

At ff the power transient still crawls through the supply ramp and the bias start-up: the first 6 ns took 7 minutes of CPU at a 5 ps step, so the bench does not finish within its 10 minutes there. It runs at tt in about 100 s and at ss in about 75 s. The standby power row is set at tt alone, so the sign-off does not need ff, but `make benches CORNER=ff` ends with this bench timed out.

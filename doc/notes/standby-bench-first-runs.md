# Standby bench: metastable latches and a stiff enable

## Symptom

The leakage sweep of the held filter at 125 C reported 1 mA from the supply at its first point, with ph0 and ph4 both at 0.34 V. A `.nodeset` on the ring phases and then 100 Mohm pulls on them gave the same point.

The power transient stopped with "timestep too small" on node en at the first reference edge when its maximum step was raised from 5 to 10 ps, also after 1 fF was put on every logic net.

## Cause

With run low each ring stage is a pair of cross-coupled inverters, and an operating point is free to land on their metastable point, which is a true solution of the DC equations. A weak pull only moves that solution a little, and the nodeset was not kept through the sweep's first point.

en drives gates in the pulser's NAND, whose other inputs switch at the reference edge, and the 100 ohm source resistance is all that holds it. The edge coupled onto en is the likely reason the solver stalled there at a 10 ps step.

## Fix

The leakage deck holds the low node of each latch at 0 V with a source, so only the latched solution exists. The sources load the ring nodes alone, never vctrl. The power transient runs at a 5 ps maximum step, and each logic net carries 1 fF for its wire and the logic's pin. The run takes about 130 s of CPU at tt.

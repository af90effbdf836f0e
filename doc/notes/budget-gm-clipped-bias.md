# Bias noise of the switched gm counted in full

The first estimate took the transconductor's output noise in the worst of three states (pair balanced, and switched fully to either side), gated by the pulse's duty cycle, and split it into the bias cell's devices and the gm's own. At tt the bias share came to 0.43 ps, more than the whole filter and bias budget of 0.4 ps. With the pair switched, the beta multiplier's noise (18.5 pA/rtHz at the output, mostly from the ncp2 mirror and Rc) passes through the tail to the output in full, while at balance it cancels (0.6 pA/rtHz).

That worst state does not describe lock. During the 40 ps pulse the ring carries the pair through its linear range, and in lock it is switched to either side for about as long. The bias noise has a bandwidth of the order of a gigahertz, so it hardly moves within a pulse, and the charge it adds on one side is taken away on the other, which is what the balanced state shows. The gm's own output devices are on one side only, so they keep the worst state. The estimate now takes the bias cell's share from the balanced state and the gm's devices from the worst, and the bias share at tt is 0.015 ps.

# No flicker noise from the kit's devices in .noise

A probe of one nmos_lvt (8 fins, Vgs 0.35 V) with `.noise` gave a drain noise density of 2.71 pA/rtHz, flat from 100 Hz to 1 GHz. The kit's model cards set no flicker parameters, and a copy of the card with fnoimod = 1 and the BSIM-CMG default noia, noib, noic, em and ef gave the same flat density. The OSDI BSIM-CMG in ngspice 45 lists a 1overf generator for every device, and it stays at zero. Every device noise in the jitter estimate is therefore thermal (and resistor) noise.

This matters most for the ring, whose phase noise close to the carrier a real FinFET ring takes from 1/f noise. The estimate keeps a term for noise that changes slowly against the cycle, weighted by the ISF's mean (printed as isf_mean_per_fc), so a 1/f density found at the ring's cycle points would enter through it. With the kit as it is, that term is zero and the estimate is low by the flicker part, whose size we cannot give from this kit. The white-noise estimate of 1.0 to 1.5 ps over the corners leaves at least 3.5 ps to the limit of 5 ps. The bench prints the jitter that a 1/f corner of 1 MHz in the ring would add (rj_flicker_ps2_per_mhz), and by that figure a 1/f corner of about 1.1 GHz at ss in every ring device would be needed to use up the rest.

# No flicker noise from the kit's devices in .noise

A probe of one nmos_lvt (8 fins, Vgs 0.35 V) with `.noise` gave a drain noise density of 2.71 pA/rtHz, flat from 100 Hz to 1 GHz. The kit's model cards set no flicker parameters, and a copy of the card with fnoimod = 1 and the BSIM-CMG default noia, noib, noic, em and ef gave the same flat density. The OSDI BSIM-CMG in ngspice 45 lists a 1overf generator for every device, and it stays at zero. Every device noise in the jitter estimate is therefore thermal (and resistor) noise.

This matters most for the ring, whose phase noise close to the carrier a real FinFET ring takes from 1/f noise. The estimate keeps a term for noise that changes slowly against the cycle, weighted by the ISF's mean (printed as isf_mean_per_fc), so a 1/f density found at the ring's cycle points would enter through it. With the kit as it is, that term is zero and the estimate is low by the flicker part, whose size we cannot give from this kit. The white-noise estimate of 1.0 to 1.5 ps over the corners leaves at least 3.5 ps to the limit of 5 ps. The bench prints the jitter that a 1/f corner of 1 MHz in the ring would add (rj_flicker_ps2_per_mhz), and by that figure a 1/f corner of about 1.1 GHz at ss in every ring device would be needed to use up the rest.

## Correction

The conclusion above is wrong. The jitter bench's own .noise runs of the ring show 1/f noise: in the sign-off run on 1e7317a at tt, the short-circuit noise into ph0 at cycle point 0 reads 29.6 pA/rtHz at 100 kHz, 12.6 at 1 MHz and 8.9 from 100 MHz up, and the supply noise referred to vctrl rises from 4.4 to 7.3 nV/rtHz between 1 GHz and 100 kHz. The estimate takes the part of each cycle point's density above its 1 GHz level as slow noise, weighted by the ISF's mean, and carries the supply's spectrum through the header, so this 1/f noise is already in the figures. Why the single-device probe above read a flat density has not been found yet, and which 1/f paths the estimate still leaves out has not been worked through.

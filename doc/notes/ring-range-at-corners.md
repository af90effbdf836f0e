# Band range missed at ss, then at ff

The first full cut (12 fF fixed and 2.4 fF unit capacitance per node) gave 6.76 GHz at the top of band 0 at tt but only 4.4995 GHz at ss, just below the specification's 4.5 GHz. Trimming the fixed capacitance to 10 fF and raising the unit to 2.5 fF then left the bottom of band 31 at 3.18 GHz at ff, above the specification's 3.0 GHz.

The corners spread the ring far more than the plan's 2.3 to 6.3 GHz at tt assumed. At band 0 and vctrl 0.15 V the ring ran at 0.67 of its tt frequency at ss and at about 1.4 of it at ff. The band capacitors also follow cscale while the device capacitance does not, so the ratio between band 0 and band 31 shrinks at ff (cscale 0.8), where the low end is needed, and grows at ss.

We now use a 3 fF unit and, after the cross-coupling change in the common-mode latch note, a 6 fF fixed capacitor. The bands span 1.54 to 7.01 GHz at tt, 0.91 to 4.92 GHz at ss and 2.68 to 9.37 GHz at ff, which leaves 9 % of margin at the top of the output range (ss) and 11 % at the bottom (ff).

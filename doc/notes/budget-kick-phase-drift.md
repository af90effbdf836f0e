# ISF kicks drifted off their phases

The first ISF run placed its 32 kicks on the planned 4.0 GHz period, 1.5 cycles and a twenty-fourth apart, in the reference and the kicked run alike. At tt the half and double kicks then departed from the 1 fC kicks at the same planned phase by 38 % of the largest shift, which looked like a kick far outside the linear range.

The ring ran at the fit's vctrl a fraction of a percent away from 4.0 GHz, and over the 58 cycles of the run that moved the last kicks by about a quarter cycle from their planned phase. The linearity kicks come last, so each was compared with an ISF point a quarter cycle away from it.

The reference run now goes first and gives the ring's own period and the phase of its first rising ph0 - ph4 crossing after the settling time. The kicked run places every kick on that period, and the phases used by the ISF are measured afterwards from the reference's crossings. With that, the linearity check read 3.7 % at tt and 7.1 % at ss (limit 10 %), and the ISF's 24 points lie evenly over the cycle.

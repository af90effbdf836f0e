# Bias currents spread at the crossings

At the three signoff corners ibgm is 6.0 uA at tt, 6.8 uA at ss and 6.0 uA at ff. At the crossings it moves to 3.8 uA (ss transistors at -40 C with R at +20 %) and 10.3 uA (ff transistors at 125 C and 0.665 V with R at -20 %), and ibcp and ibhold follow in proportion.

The beta multiplier runs near weak inversion, where its current is close to n Vt ln(8) / R. It rises with absolute temperature and falls with R. The signoff corners pair the hot end with high R and the cold end with low R, so the two effects cancel, while the crossings add them. The resistors are ideal, so nothing else trims the current.

The gm tail unit is a copy of ibgm, so the detector gain and the loop gain move by the same factor (0.63 and 1.71). The gm calibration counts Kvco only and cannot see this. The bandwidth rows allow 0.7 to 2.0 times the nominal loop gain, so the slow, cold crossing falls below that window. A reference with no temperature coefficient (a PTAT part plus a Vgs / R part) would remove the temperature term but leave the full 20 % of R at every corner, and at ss and ff it would be worse than the present cancellation. We have kept the beta multiplier and list the crossing case here for the loop.

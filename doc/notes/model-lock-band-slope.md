# Model's Kvco at the lock point off by up to 16 %

The period model is fitted over all bands at once, so a and b share one shape in vctrl. The 4.0 GHz band bends more than that shape allows. On the tt case fit the model's slope at vctrl_4g was -1.90 GHz/V, and on the ff case -2.06 GHz/V. On the model bench's own fit at tt (eight bands at three vctrl points) it was -2.18 GHz/V. The loop's gain, and with it the settling that is compared with the transistors, follows that slope.

The fit's kvco_4g does not settle the question either. It is the chord between the two fine points around vctrl_4g, 20 mV apart, and on the bending curve it lies a few percent below the slope at vctrl_4g itself (-1.82 against -1.99 GHz/V at ff).

The model now anchors the 4.0 GHz band. A quadratic through that band's measured points within 35 mV of vctrl_4g gives the frequency and slope there, and a linear period term on that band alone, held constant beyond 40 mV, puts the model on both (tuning.anchored, and the anchor parameters of ring.va). The local slopes are -1.85 GHz/V at tt, -1.99 GHz/V at ff and -2.46 GHz/V at ss, against which the plain fits were 2.7 %, 3.6 % and 0.9 % high, and the model bench's own fit at tt 16 % high. Other bands keep the plain fit.

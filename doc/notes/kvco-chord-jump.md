# Kvco at 4.0 GHz jumped between chords

The fit and the ring bench took Kvco at 4.0 GHz as the chord between the two fine points (20 mV apart) that hold the target. With the step ceiling of the ring decks in place, the model bench at ff gave -1.783 GHz/V where the run before gave -2.225 GHz/V, although no fine point had moved by more than 0.03 %. Before, 4.0 GHz lay just above the point at 0.299 V (4.0011 GHz), and after, just below it (3.9989 GHz), so the slope came from the chord on the other side. The tuning curve bends so much there that neighbouring chords differ by a fifth.

The model itself was not moved, because it anchors the lock band on a local quadratic through the measured points. The jitter estimate was, because it shapes the ring's noise with kvco_4g, and its shares moved by up to 12 %. The loop bench uses kvco_4g only as the first step of its calibration.

measure.kvco_at now stands each chord at its midpoint and interpolates the slope linearly to the crossing, which is continuous as the target passes a point. On the fine points of the last sign-off run (76ef629) it gives -2.381, -1.187 and -1.996 GHz/V at tt, ss and ff against the chords' -2.300, -1.140 and -2.225, and a cubic through the same points agrees with it within 1.2 %.

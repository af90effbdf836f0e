# Acquire timed out at ff in the model

The first cold start of the model at ff (fit case tests/cases/fit_ff.json, logic of commit 2311400) found band 21, the band that the ring bench gives for 4.0 GHz, and counted Kvco, but Acquire ran into its 4 us timeout. The logic then tried band 20 and locked there at 9.7 us after reset. A second run, after a change of the model's bridges that moved its step pattern slightly, tried band 22 after the timeout and ended in cal_fail at 12.8 us. At tt the same logic locked in band 9 at 5.5, 6.5 and 7.3 us over three such runs, each time one to two microseconds after the helper's charge pump went off.

The sequencer turns the helper off once the count has matched within one edge for two windows of 64 cycles, which passes with the ring up to 1.6 % off frequency. At ff the helper left vctrl at 0.2885 V, where the ring runs about 0.3 % fast (the errors moved 12 ps a reference cycle), and the sampling loop alone pulls in only about 1 MHz (design review R3). vctrl crept towards the 0.297 V of 4.0 GHz at about 1 mV/us through the asymmetry of the slips, too slowly for the timeout. The lock time at tt rests on when the slips happen to pull the loop in, which is why it moved by 2 us between runs that differ only numerically.

The relock run first tried to reach lock through the manual path with the filter preset exactly at the lock vctrl. Even then the helper, realigning the freshly released divider, moved vctrl by 13 mV at tt before the count matched, which left the ring 0.6 % off, and the loop never locked. The relock run now leaves the helper out (it is off through standby and wake in the design).

With the logic of commit eb368d1 the model locked at every corner it was run at (tt 5.9 us, ff 5.6 us, ss 6.1 us), but at ff the locked bit rose with the ring 36 ps early, outside the detector's linear range. These runs do not show that the margin is closed, only that it was not crossed in them. This is a fault of the acquisition sequence, not of a block. The model shows it with the plan's dead zone (220 ps at ff) and pump current (5 uA), because the fit does not yet carry the helper bench's figures. A helper that stays on until quad has been quiet, or a count that resolves the residual to well under the sampling loop's pull-in, would close it; either belongs to the logic and must be weighed against design review R6.

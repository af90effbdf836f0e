# Acquire timed out at ff in the model

The first cold start of the model at ff (fit case tests/cases/fit_ff.json) found band 21, the band that the ring bench gives for 4.0 GHz, and counted Kvco, but Acquire ran into its 4 us timeout. The logic then tried band 20 and locked there at 9.7 us after reset. At tt the same sequence locked in band 9, but only 2.0 us after the helper's charge pump went off.

The sequencer turns the helper off once the count has matched within one edge for two windows of 64 cycles, which passes with the ring up to 1.6 % off frequency. At ff the helper left vctrl at 0.2885 V, where the ring runs about 0.3 % fast (the errors moved 12 ps a reference cycle), and the sampling loop alone pulls in only about 1 MHz (design review R3). vctrl crept towards the 0.297 V of 4.0 GHz at about 1 mV/us through the asymmetry of the slips, too slowly for the timeout.

A second cold start at ff, after a change of the model's bridges that moved its step pattern slightly, found band 21 again, ran into the timeout, tried band 22 and ended in cal_fail at 12.8 us. At tt the lock time moved between 5.5 and 7.3 us over three such runs, because it rests on when the slips happen to pull the loop in. The relock run first tried to reach lock through the manual path with the filter preset exactly at the lock vctrl. Even then the helper, realigning the freshly released divider, moved vctrl by 13 mV at tt before the count matched, which left the ring 0.6 % off, and the loop never locked.

This is a fault of the acquisition sequence, not of a block. The model shows it with the plan's dead zone (220 ps at ff) and pump current (5 uA), because the fit does not yet carry the helper bench's figures. A helper that stays on until quad has been quiet, or a count that resolves the residual to well under the sampling loop's pull-in, would close it; either belongs to the logic and must be weighed against design review R6.

# Spur bench over its CPU share at ss

The first spur run at ss took 505 s of CPU, against the 8 minutes (480 s) that the bench may take. The spur itself was far inside its row (-55.2 dBc), so the time had to come out of the set-up, not the window.

| Part | CPU |
|---|---|
| pulse timing, ring tuning at 4.0 GHz, detector lock point | 92 s |
| calibration in the closed deck, four 14 ns runs | 238 s |
| closed run, 43 ns | 175 s |

The calibration started from the ring bench's vctrl at 4.0 GHz (0.326 V), at which the closed deck runs 2.2 % fast at ss. Gear at a 4 ps step and the real loads on the ring nodes account for that. Its first run also saw the ring header's 40 mV start kick, so whole_loop's calibration spent one run on the frequency step, one on the secant and a fourth only because the kick was still 1.1 mV after the third, just above its 1 mV limit.

Two cheap steps now come before the calibration. The start kick is over within 0.2 ns, so runs of 0.3 ns (about 2 s each) find the filter offsets that cancel it at the current vctrl. A 5 ns run without the reference then reads the ring's frequency from 2 ns on, and vctrl moves by Kvco and then by secant until that reading is within 0.1 %. The kick is probed again at every new vctrl, because it moves by about 0.12 mV for every millivolt of vctrl. The 5 ns reading is a few hundred ppm high, because the ring is still settling, which is close enough for the calibration to accept its first or second run. The calibration then accepted its first run at ss and at tt, and the bench with its six-cycle window took 358 s at ss and 366 s at tt.

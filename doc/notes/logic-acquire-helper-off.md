# Helper turned off outside the sampling loop's pull-in

In Acquire the loop runs with the sampling detector and the helper's charge pump together, and the helper must be off in lock (design review R6). The sequencer used to turn the helper off once the divided-ring count had matched within one edge for two windows of 64 cycles. That test passes with the ring up to 1.6 % off frequency, while the sampling loop alone pulls in only about 1 MHz, or 250 ppm at 4 GHz (R3). Whatever the helper had left was then up to the slips of the sampling loop, as the earlier note on the acquire residual describes.

## Cause

The helper is a type-2 loop with a dead zone wider than a ring period, so it rings for microseconds before its own phase lock settles, and two matched counts come long before that. In the model's cold start on the case fits (tests/cases/fit_tt.json, fit_ff.json and fit_ss.json, logic of commit 4d07f5a, `python3 model/behavioural.py FIT --runs cold`) the helper went off 130 cycles after Acquire began at every corner:

| Corner | Ring after the helper went off | Result within 10 us |
|---|---|---|
| tt | about 400 ppm slow | locked at 6.02 us, after slips pulled the ring in |
| ff | 0.76 % fast | Acquire timed out in band 21, band 22 not locked at 10 us |
| ss | 0.3 % fast | Acquire timed out in band 2, band 3 not locked at 10 us |

A count cannot resolve the residual to 250 ppm in a reasonable time (it would need about 2000 cycles on both edges of div). quad can, because it changes every time the ring's phase drifts through a quarter period against the reference.

## Attempts

Each line gives the cold-start lock time from the release of reset and the phase error of the last cycle before the locked bit, from the model on the case fits as above. The case fits carry no helper figures and no detector plateau, so the plan's dead zone (330, 275 and 220 ps), its 5 uA pump and a 40 ps detector window stand in.

1. The helper stays on after the count has matched twice until quad has been quiet for 64 cycles, and lock needs 64 more quiet cycles with the helper off. A quad change with the helper off turns it on again. tt 6.85 us (-42 ps), ff 8.22 us (-0.1 ps), ss 7.06 us (-0.5 ps). At tt the helper had held the ring 20 ps late, and the loop was still returning through -45 ps when lock was declared. At ss it had held the ring 103 ps late, and the return through a quarter period turned the helper on again once.
2. As 1, with the gm at code 7 while the helper is off in Acquire. tt 6.85 us (-6.3 ps), ff 8.22 us (-1.1 ps), ss 7.01 us (-0.7 ps). At ff the helper rang for 2.9 us before the sampling loop took the ring over, leaving under 1 us of the 4 us Acquire timeout.
3. As 2, with the gm at code 7 through the whole of Acquire, which doubles the sampling loop's pull-in while the helper rings, and a quad change with the helper off only restarting the quiet count. tt 6.79 us (-6.3 ps), ff 7.16 us (3.1 ps), ss 6.68 us (3.7 ps).

## Fix

The logic now follows attempt 3. Acquire runs the gm at its largest code, the code the wake already uses for 25 cycles. The helper goes off only once the count has matched twice and quad has been quiet for 64 cycles, and lock is declared after quad has been quiet for 64 more cycles with the helper off. The calibrated gm code returns with lock. A count off by more than one still turns the helper on again. The helper is off in lock and through standby and wake, so R6 holds.

The helper can still hold the ring off its lock point while both run (20 ps late at tt and 103 ps at ss in attempt 1), which is the fight that R6 describes. It lasts only until quad has been quiet, and the ring returns once the helper goes off. The logic bench models the helper's slow residual in two new cold-start cases (1.2 % fast and 1.2 % slow), and the slow one does not lock with the old rule.

The model reads the calibrated gm code of a cold start while the filter is last preset, because the gm output sits at code 7 through Acquire. The codes are those of the old logic (3 at tt, 4 at ff and ss).

## Relock

The relock run reaches lock through the manual path, with the filter preset at the lock vctrl. It used to leave the helper's pump out, because the helper realigning the freshly released divider threw the ring off by more than the sampling loop pulls in and the loop never locked. With the new rule it runs with the helper and locks 1.8 us (tt and ss) and 2.5 us (ff) after release, and the wake is unchanged, since the helper is off through standby and wake:

| Corner | Relock error 0.5 us after wake, old logic without helper | New logic with helper |
|---|---|---|
| tt | 1.27 ps | 1.25 ps |
| ff | 1.21 ps | 1.21 ps |
| ss | 1.28 ps | 1.29 ps |

With the new logic and the helper still left out, the figures were 1.26, 1.20 and 1.29 ps. Every run relocked 0.78 us after wake without wake_fail.

The stretch row cold_start (4 us) is not met at any corner, because band search and the Kvco count alone take about 5.1 us.

# Loop bench: starting from the lock the transistors hold

## Symptom

The loop bench placed its settling run and its ten-cycle check at the lock delay of the fit, which comes from the detector sweep driven by 0.5 V sines. The loops on the real ring drivers did not hold there. In the sign-off run on 7498720 the settling run stepped from up to 2.4 ps off the lock it then held, and the ten-cycle check started 287 to 619 ppm off frequency, so its offset moved by +12.7, +42.5 and -3.8 ps over its ten cycles at tt, ss and ff and it could judge only the divided count and the sign of the first corrections.

## What the loop holds

Each run now finds its own lock point in its own deck. With the gm on, the ring is held at four offsets about the fit's lock delay (-6, -2, 2 and 6 ps), two reference cycles each. For the second cycle at each offset the bench reads the charge that entered the filter over the cycle, from the sum of C1, C2 and C3 times their voltages, against the ring's measured offset. The zero of that charge lies between the two readings that bracket it. The second cycle is read because the first still carries part of the previous offset's charge (the same one-cycle memory of the gm's mirror diodes that the note on Kpd by one method describes). At ff the charge levels off early of lock within the swept offsets, so a line through all four readings would put the zero 0.8 ps late.

A first version read the step on C2 over 250 ps around each pulse. That step is about a thousand times the net charge of the cycle and most of it flows back later in the cycle, so it put the lock 6 to 7 ps early at tt. The charge over the whole cycle is what the integrator sees.

In the runs on 997ae43 (`benches/whole_loop.py` on the fits of the loop bench at tt and ff, schematic with the settling run's stand-ins where named) the lock points lie after the fit's lock delay by:

| Deck | tt | ff |
|---|---|---|
| settling run, gm code 2 | 8.9 ps | 7.1 ps |
| settling run, gm code 3 | 8.8 ps | 6.6 ps |
| transistor check, gm code 3 | 8.3 ps | 6.0 ps |

The slope there is 33 to 53 aC per ps of offset and cycle, which is the gain blocks' Kpd at N = 16 within the readings' spread.

## Settling against the lock held before the step

The settling run starts on its lock point, holds it for ten cycles and steps the reference 15 ps early. The lock point is the mean offset of the last four cycles before the step, and the settling time runs until the error stays within 2 ps of it. The model's settling time is read the same way against its own pre-step lock, over a run of 90 cycles after the step, and the bench prints the rms difference of the two error trajectories over their common cycles as a percentage of the step. A run whose model needs more cycles than 40 leave for the lock window goes on for 90 cycles at once. The settling run's stand-in ring now carries the model's anchor to the 4.0 GHz band's own points.

| Run on 997ae43 | tt code 2 | tt code 3 | ff code 2 | ff code 3 |
|---|---|---|---|---|
| lock held before the step, from the charge zero | -2.3 ps | -1.9 ps | -1.5 ps | -0.9 ps |
| settling run, against that lock | 60 ns | 44 ns | 68 ns | 52 ns |
| model, against its own lock | 52 ns | 40 ns | 192 ns | 40 ns |
| difference (model_agreement) | 13.3 % | 9.1 % | 182 % | 23 % |
| rms trajectory difference, % of the step | 6.8 | 6.9 | 9.6 | 11.1 |

The held lock sits 1 to 2.3 ps early of the charge zero because the reference edges are placed from the calibration run's ring edges, and that placement is about 1.5 ps off. At ff code 2 the model overshoots its lock by about 2.4 ps and comes back inside the 2 ps band only after 190 ns, where the settling run overshoots by 1.3 ps. The trajectories agree within about 1.5 ps rms, but the settling time turns that 1 ps of overshoot into a factor of three, so model_agreement stays missed at ff.

## The ten-cycle check

The check is calibrated to 10 ppm as the settling run is, started on its own charge zero, held there for six cycles, and then stepped 10 ps. Its correction over the next ten cycles, less the trend of the held cycles, is divided by the model's correction from the same step (loop_check_ratio, 0.7 to 1.3). At ff on 997ae43 the transistors corrected 9.06 ps against the model's 9.33 ps (0.97), with the held cycles within 0.2 ps. At tt the ring left its lock by 5.6 ps over the last four held cycles, and the ratio came out -1.77.

## The transistor ring slows after its start

With every block on transistors, the ring slows steadily after the deck starts from zero. At tt with the gm off and vtune within 40 uV of its start, it ran 32 ppm slow against its calibration in the second cycle and 2650 ppm slow 80 ns later, and the same trend showed at a 2 ps step from 3600 ppm fast. At ff the drift is small, which is why the check held lock there. The band bank's off plates stayed within 4 mV over 40 ns, so they are not the cause. The cause has not been found (ring-start-drift in signoff/pending). It is also why the check moved so far in the earlier runs, and why the direct run at ss on 997ae43 (gm code 4) slid 1 to 5 ps a cycle from its lock and slipped ring cycles without locking.

## Slip margins and wake error

The slip-margin rows are judged with ph0 at the pulse centre, and their limits carry a lock up to 37 ps early of it. With the lock 6 to 9 ps later than the fit placed it, the ring in lock sits correspondingly closer to the pulse centre, so the earliness that the hold limit covers shrinks by that much and the setup margin from the lock loses the same amount. The wake error is measured against the free ring's own continuation over stops spread across a whole stage, so where the lock sits does not enter it.

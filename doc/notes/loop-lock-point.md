# Loop bench: starting from the lock the transistors hold

## Symptom

The loop bench placed its settling run and its ten-cycle check at the lock delay of the fit, which comes from the detector sweep driven by 0.5 V sines. The loops on the real ring drivers did not hold there. In the sign-off run on 7498720 the settling run stepped from up to 2.4 ps off the lock it then held, and the ten-cycle check started 287 to 619 ppm off frequency, so its offset moved by +12.7, +42.5 and -3.8 ps over its ten cycles at tt, ss and ff and it could judge only the divided count and the sign of the first corrections.

## What the loop holds

Each run now finds its own lock point in its own deck. With the gm on, the ring is held at four offsets about the fit's lock delay (-6, -2, 2 and 6 ps), two reference cycles each. For the second cycle at each offset the bench reads the charge that entered the filter over the cycle, from the sum of C1, C2 and C3 times their voltages, against the ring's measured offset. The zero of that charge lies between the two readings that bracket it. The second cycle is read because the first still carries part of the previous offset's charge (the same one-cycle memory of the gm's mirror diodes that the note on Kpd by one method describes). At ff the charge levels off early of lock within the swept offsets, so a line through all four readings would put the zero 0.8 ps late.

The first settling run sweeps about the fit's lock delay. Every sweep after it is centred on the zero already found: a later gm code and the check at the same code sweep about the fit's lock delay plus the first settling run's shift, each against its own fitted delay, and a zero more than 10 ps from its centre is swept again about itself. At ss, where the zero lies 11.3 ps after the fit's lock delay, this leaves one second sweep in place of three.

A first version read the step on C2 over 250 ps around each pulse. That step is about a thousand times the net charge of the cycle and most of it flows back later in the cycle, so it put the lock 6 to 7 ps early at tt. The charge over the whole cycle is what the integrator sees.

In the sign-off run on 426bbe8 (.ci/run on a clean clone, schematic, with the settling run's stand-ins where named) the lock points lie after the fit's lock delay by:

| Deck | tt | ss | ff |
|---|---|---|---|
| settling run, lower gm code | 8.4 ps (code 2) | 11.3 ps (code 3) | 5.4 ps (code 2) |
| settling run, higher gm code | 8.6 ps (code 3) | 11.3 ps (code 4) | 5.5 ps (code 3) |
| transistor check, higher code | 7.9 ps | 9.4 ps | 4.7 ps |

The slope there is 33 to 60 aC per ps of offset and cycle, close to what the gain blocks' Kpd gives at N = 16 (32 aC for code 2 and 46 aC for code 3 at tt).

## Settling against the lock held before the step

The settling run starts on its lock point, holds it for ten cycles and steps the reference 15 ps early. The lock point is the mean offset of the last four cycles before the step, and the settling time runs until the error stays within 2 ps of it. The model's settling time is read the same way against its own pre-step lock, over a run of 90 cycles after the step, and the bench prints the rms difference of the two error trajectories over their common cycles as a percentage of the step. A run whose model needs more cycles than 40 leave for the lock window goes on for 90 cycles at once. The settling run's stand-in ring now carries the model's anchor to the 4.0 GHz band's own points.

| Sign-off run on 426bbe8 | tt code 2 | tt code 3 | ss code 3 | ss code 4 | ff code 2 | ff code 3 |
|---|---|---|---|---|---|---|
| lock held before the step, from the charge zero | -2.0 ps | -1.7 ps | -3.1 ps | -2.6 ps | -1.2 ps | -1.0 ps |
| cycles after the step | 40 | 40 | 90 | 40 | 90 | 40 |
| settling run, against that lock | 60 ns | 44 ns | 40 ns | 32 ns | 72 ns | 52 ns |
| model, against its own lock | 56 ns | 40 ns | 36 ns | 28 ns | 244 ns | 48 ns |
| difference (model_agreement) | 6.7 % | 9.1 % | 10 % | 12.5 % | 238.9 % | 7.7 % |
| rms trajectory difference, % of the step | 3.3 | 4.6 | 6.0 | 4.5 | 9.9 | 6.2 |

The held lock sits 1.0 to 3.1 ps early of the charge zero because the reference edges are placed from the calibration run's ring edges, and that placement is about 1.5 ps off. At ff code 2 the model overshoots its lock by more than 2 ps and comes back inside the 2 ps band only in its slow tail, where the settling run overshoots by about 1.3 ps (in a loop bench run on 997ae43 the model took 192 ns and the settling run 68 ns). The trajectories agree within about 1.5 ps rms, but the settling time turns that 1 ps of overshoot into a factor of three, so model_agreement stays missed at ff.

## The ten-cycle check

The check is calibrated to 10 ppm as the settling run is, started on its own charge zero, held there for six cycles, and then stepped 10 ps. Its correction over the next ten cycles, less the trend of the held cycles, is divided by the model's correction from the same step (loop_check_ratio, 0.7 to 1.3). In the sign-off run on 426bbe8 the ratio is 1.13 at ff (10.26 against 9.05 ps), with the held cycles within 0.4 ps. At tt and ss the ring left its lock by 3.6 and 13.0 ps over the last four held cycles, and the ratio came out -1.59 and -0.38 (-1.61 and -0.39 on 1435e9f). A loop bench run on 997ae43 with eight held cycles gave 0.97 at ff.

## The transistor ring slows after its start

With every block on transistors, the ring slows steadily after the deck starts from zero. At tt with the gm off and vtune within 40 uV of its start, it ran 32 ppm slow against its calibration in the second cycle and 2650 ppm slow 80 ns later, and the same trend showed at a 2 ps step from 3600 ppm fast. At ff the drift is small, which is why the check held lock there. A first reading of bank 0's plates alone, which moved by under 4 mV in 40 ns, had ruled out the band bank. Every node of the deck read over 8 ns windows then showed that the cause is the bank after all. The bottom plates, rails and unit nets behind off switches have no DC level of their own, and they settle over about 155 ns at tt. Those of ph2 and ph4, which the start kick sets high, move by about 30 mV in 40 ns, and the ring's frequency is steep in their level (doc/notes/ring-bank-floating-plates.md; ring-start-drift in signoff/pending). It is also why the check moved so far in the earlier runs, and why the direct runs at tt (gm code 3) and ss (gm code 4) slid 1 to 20 ps a cycle from their lock and slipped ring cycles without locking. The direct run at ff (gm code 3) held its lock within 1.7 ps before the step, settled after it and held a spread of 0.47 ps and a drift of -0.06 ps over the last 20 of its 40 cycles, but it ended 2.5 ps from the lock held before the step. Its 90-cycle rerun was stopped before it finished. These direct runs were made with `benches/whole_loop.py --direct --gm-code C` in a signoff corner folder on 997ae43.

## Slip margins and wake error

The slip-margin rows are judged with ph0 at the pulse centre, and their limits carry a lock up to 37 ps early of it. With the lock 6 to 9 ps later than the fit placed it, the ring in lock sits correspondingly closer to the pulse centre, so the earliness that the hold limit covers shrinks by that much and the setup margin from the lock loses the same amount. The wake error is measured against the free ring's own continuation over stops spread across a whole stage, so where the lock sits does not enter it.

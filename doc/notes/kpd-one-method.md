# Kpd of every gm code by one method

The loop rows, the model and the loop bench read the detector gain Kpd of each gm code at N = 16 from the chord of charge per reference cycle against the ring's advance, 5 ps either side of that code's own lock point. The fit runs two kinds of detector transient. The wide sweep runs gm code 4 at 0.30 V over 15 ring advances from plateau to plateau and gives the lock point, the lock delay, the pulse width and the saturated charge. The gain blocks run every other code and output voltage in one transient, five ring advances 5 ps apart around the wide sweep's lock point, each block opened by one settle cycle in which its settings switch.

## What differed

Code 4 at 0.30 V came from the wide sweep and every other code from gain blocks. At ff the table then gave code 3 a Kpd of 97 % of code 4's, and 82 % at tt, while the tail's legs (12 against 16 fins) and their DC currents give about 75 %. Measured by one method, both ratios fall near 75 %. The two methods read different things at ff, and the table mixed them.

## Why

The gm's mirror diode nodes (dn on the sourcing side, dp on the sinking side) start each pulse where the previous pulse left them. After a pulse that sourced little, the pulse's falling edge leaves dn about 20 mV below ground at ff (-40 C), and nothing pulls it back within the 4 ns period, so the next pulse starts its sourcing late. The first cycle at a new ring advance therefore carries part of the previous ring advance's charge. The second cycle at the same ring advance has settled, and a third differs from it by about 1 %.

The gain blocks move the ring 5 ps earlier each cycle, so on the knee below lock they sink too much, and at ff they read 8 to 19 % high. The wide sweep moves it later each cycle and reads low. Its chord ends also fall between fixed grid points 5 ps apart on the knee, which costs up to 3 % more, so at ff it read 14 % low. A high code 3 over a low code 4 gave the 97 %.

At ff the lock point sits on the knee where the sinking side saturates: 10 ps after lock the charge has reached more than 80 % of the late plateau (linear range 6.9 ps). This is where the memory shows. At tt the lock sits in the linear part and the memory is 1 to 5 %. At ss (125 C) leakage restores the diode nodes within the period and there is no memory.

The other suspects were ruled out:

- Lead spacing. From 1 ps sweeps, a 5 ps grid interpolates the chord within 3.4 % at ff and 1.8 % at tt.
- Lock placement. The settled lock points of the codes and outputs that the rows read lie within 2.6 ps of the wide sweep's at ff, 1.8 ps at tt and 4.1 ps at ss, inside the 5 ps that a block covers, so no block ran again.
- Settle cycle. The first ring advance of each block followed a pulse at the previous block's settings and read up to 0.03 fC off at ff. Holding each ring advance removes this as well.
- Tail currents. DC currents with the pulse held high and the pair steered fully give code 3 at 76 to 78 % of code 4 at every corner, on either side. The unit current is 6.01, 6.04 and 6.83 uA at ff, tt and ss.
- Leakage. The output leakage is 22 to 24 nA at ff for codes 3 and 4 alike. It moves a code's lock point, not its chord.
- Time step. Against a 1 ps step, the fit's 3 ps step (GAIN_STEP) reads Kpd of code 4 4.8 % high at ff, where the 29 ps pulse gets ten steps, and agrees within 0.3 % at tt and ss. A 1 ps grid over each pulse alone gave the 1 ps figure at ff (0.589 uA/rad) for 37 % more CPU a cycle, and a largest step of 6 ps or more stopped on a timestep error in the bias cell.

The settled charge is what the loop sees, because in lock the ring's timing changes by far less than a picosecond from cycle to cycle and the loop bandwidth lies far below the reference. Neither old method read it at ff.

## Fix

The gain blocks now hold each ring advance for two cycles and read the second (detector.DWELL), and every code that a bench reads is measured by them, code 4 included. The wide sweep still runs for the lock point, the lock delay, the pulse and the preset levels, and its chord of code 4 is kept as kpd_wide only to check the blocks against. Every bench that reads Kpd prints the check:

| Figure | Meaning |
|---|---|
| kpd_gm4_block_ua_per_rad | Kpd of code 4 at 0.30 V from its gain block |
| kpd_gm4_wide_ua_per_rad | Kpd of code 4 at 0.30 V from the wide sweep |
| kpd_check_ratio | block over wide |
| kpd_gmC_ua_per_rad | Kpd of code C at 0.30 V from its gain block |
| kpd_gmC_to_gm4 | Kpd of code C over code 4's, both from blocks |

The loop-gain bench and the model bench print all of them. The loop bench prints kpd_gmC_ua_per_rad for the codes it runs, as before, and add_gains prints the rest. A code whose block gives no gain stops the bench, and the loop rows no longer scale a missing code from its neighbour. Tests in tests/test_detector_bench.py (a stand-in detector with a knee and a one-cycle memory), tests/test_fit.py and tests/test_loop_gm_code.py cover the hold, code 4 taken from its block beside a wide sweep half as large, the ratio in both orders, and a missing or garbled gain.

Holding each ring advance costs a reference cycle for each ring advance read. To pay for part of it, the loop-gain bench runs only the output voltages that its rows interpolate between, and the model bench only those either side of the 4.0 GHz lock, with code 7 at 0.30 V in the same transient. Code 2 now runs the standard five ring advances, because its settled lock lies within 2.6 ps of code 4's at ff and tt. Only code 1 keeps eight.

## Figures

Kpd in uA/rad at 0.30 V on the schematic. These come from probe transients built from the detector bench's deck (benches/detector.py) on the netlists that `signoff sim signoff/tether.toml detector --corner C` wrote, with the fit's 3 ps step, during the work on commit 25d9651. "One cycle" is the old gain block and "two cycles" the new one.

| | ff | tt | ss |
|---|---|---|---|
| code 4, wide sweep | 0.530 | 0.589 | 0.654 |
| code 3, wide sweep | 0.389 | 0.446 | 0.483 |
| code 4, block, one cycle | 0.674 | 0.612 | 0.655 |
| code 3, block, one cycle | 0.515 | 0.483 | 0.484 |
| code 4, block, two cycles | 0.619 | 0.598 | 0.655 |
| code 3, block, two cycles | 0.463 | 0.461 | 0.484 |
| code 3 over code 4, two cycles | 0.748 | 0.772 | 0.738 |
| code 3 over code 4, DC tail current | 0.76 to 0.77 | 0.76 to 0.77 | 0.77 to 0.78 |

The loop-gain bench on commit 25d9651 (`signoff sim signoff/tether.toml loopgain --corner C`, linear loop model on Kpd and ring points measured on the schematic) printed:

| | ff | tt | ss |
|---|---|---|---|
| bw_min_mhz | 5.09 | 6.08 | 10.35 |
| bw_max_mhz | 9.87 | 15.20 | 16.45 |
| peaking_db | 1.68 | 1.04 | 0.59 |
| kpd_gm4_block_ua_per_rad | 0.619 | 0.598 | 0.655 |
| kpd_gm4_wide_ua_per_rad | 0.530 | 0.589 | 0.654 |
| kpd_check_ratio | 1.168 | 1.015 | 1.002 |
| kpd_gmC_to_gm4 | 0.498, 0.749, 1.220 (codes 2, 3, 5) | 0.538, 0.772, 1.236 (codes 2, 3, 5) | 0.738, 1.244, 1.469 (codes 3, 5, 6) |
| cpu_s | 382 | 335 | 337 |

In the sign-off run on 7498720 the same bench gave bw_min_mhz 4.71, 6.39 and 10.35 and peaking 1.78, 1.00 and 0.59 dB at ff, tt and ss. Every bandwidth and peaking row is met with the settled gains.

The change costs more CPU than the 30 s a bench and corner that the sign-off budget leaves for it. The Kpd part of each bench, run stand-alone on the loop-gain bench's netlists with the old code (f8241cd) and the new side by side, took:

| Bench | ff, old and new | tt, old and new | ss, old and new |
|---|---|---|---|
| loop-gain, the rows' settings | 134 and 190 s | 141 and 189 s | 121 and 195 s |
| model, the codes at 4.0 GHz and code 7 | 103 and 125 s | 96 and 124 s | 79 and 108 s |
| loop, add_gains with two codes | 26 and 63 s | 24 and 61 s | 16 and 45 s |

The model bench ran whole at ff on 25d9651 (`signoff sim signoff/tether.toml model --corner ff`) and printed the same check (1.168), code 7 at 1.002 uA/rad, jitter 1.14 ps, relock 0.48 ps and cold start 9.31 us, against 1.06 ps, 1.59 ps and 9.29 us in the run on 7498720, in 585 CPU-seconds. It was not run at tt or ss.

The loop-gain bench exceeds the budget by 18 to 44 s and the loop bench by up to 7 s. Four ring advances a block instead of five would save two cycles a block, but they cover a lock only within 2.5 ps of code 4's, so at ss several blocks would run again, and a chord centred between two ring advances loses about 2.5 % at ff. The loop bench was not run whole on 25d9651.

## What is left

At ff the 3 ps step still reads Kpd about 5 % high, so the ff bandwidths are about 5 % high as well. The stored cases in tests/cases/ and the README's Kpd row still carry code 4 from the wide sweep of earlier runs until the next sign-off run.

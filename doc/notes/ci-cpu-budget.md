# CPU of the sign-off run over its budget

The sign-off run must stay under about 200 CPU-minutes summed over every process. On 76ef629 it took 201.5 minutes. The split ring and the ringload cell had doubled the ring's transistors, and every bench that places the ring grew with it.

Three cuts went in before the run on 6577bc8.

- The loop bench fits only what the settling model reads. It holds gm code 4 and never stops the ring, so the gain runs of codes 1 and 7 and the wake runs are left out. Its fit went from 358 to 400 s a corner down to 160 to 250 s, and to 121 s at tt once the gain blocks of code 4 at 0.15 and 0.45 V, which the settling model never reads, were left out as well (commit 740f54f, after the last sign-off run).
- The ten-cycle check and the settling run start their calibration from short kick probes (0.3 ns) and coarse runs (5 ns) without the reference, as the spur bench did. The check then needs one or two 14 ns calibration runs instead of three or four.
- Every ring deck with the loop's loads holds its largest step under a ceiling for the corner (note "Ring decks stopped on vctrl at their largest step"), so the ring sweep no longer runs twice. The ring bench at tt went from 498 to about 350 s in runs made one at a time.

The table gives the CPU-minutes of each bench, summed over its corners, from three CI runs on clean clones. The run on e4020f4 was stopped after its spec check, because the jitter estimate at ss had blown up (doc/notes/jitter-frozen-point.md).

| Bench | 76ef629 | e4020f4 | 6577bc8 |
|---|---|---|---|
| loop | 71.7 | 58.1 | 74.1 |
| model | 35.6 | 32.4 | 43.6 |
| ring | 22.1 | 16.7 | 22.6 |
| quad | 19.1 | 17.7 | 23.2 |
| spur | 8.9 | 7.8 | 11.1 |
| slip margin | 4.7 | 4.3 | 6.9 |
| standby | 2.4 | 2.3 | 3.4 |
| gm fault (model bench at three corners) | 31.1 | not run | 40.9 |
| whole run | 201.5 | not finished | 233.2 |

The code of the ring bench is the same on e4020f4 and 6577bc8, yet it took 338 s at tt in the first and 458 s in the second, an hour apart, and every other bench moved by the same 25 to 40 %. CPU-minutes on this machine therefore move by a third from run to run, and the cuts above were hidden by a slow run. Scaled by the ring bench, 6577bc8 would have taken about 175 minutes at the speed of the e4020f4 run.

The flow (about 12 minutes) and the layout fault still have to join, so roughly 50 minutes must come out to stay under the budget in a slow run. The model bench runs six times (three corners, and three more for the gm fault), at 13 to 15 minutes each in a slow run, so it is where a cut counts most. Its fit (about 7 minutes, of which the gain runs of codes 1 and 7 and the wake runs take 4) and the jitter estimate's two ISF transients (about 4 minutes) are the largest parts. The loop bench's settling run (210 ns, 7 to 10 minutes with its calibration) and ten-cycle check (46 ns, 7 to 14 minutes with its calibration, the most at ff, where it runs at a 3 ps step) come next.

## The run on 1e7317a, on a slower machine

The jitter estimate's two ring runs now take 100 steps a cycle instead of 200 (commit 0b38fee). At tt that moved the ISF's rms by 0.05 % and its mean by 1.3 %, and the estimate read 1.25, 1.58 and 1.02 ps at tt, ss and ff as before. The estimate's share of the model bench fell from 398 s at tt (a run beside two others on this machine) to 190 to 230 s a corner in the sign-off run.

The sign-off run of .ci/run on a clean clone of 1e7317a took 315.4 CPU-minutes and 89 minutes of wall time. The machine was slower than any before. The ring bench, whose code has not changed since e4020f4, took 756 s at tt against 338 and 458 s in the two runs above, and every bench that has not changed moved by about the same factor. The table gives this run beside the last one, in CPU-minutes summed over the bench's corners.

| Bench | 6577bc8 | 1e7317a |
|---|---|---|
| loop | 74.1 | 90.5 |
| model | 43.6 | 56.4 |
| ring | 22.6 | 37.5 |
| quad | 23.2 | 37.2 |
| spur | 11.1 | 14.8 |
| slip margin | 6.9 | 9.6 |
| standby | 3.4 | 3.6 |
| gm fault (model bench at three corners) | 40.9 | 55.3 |
| slip-detector fault | not listed | 7.6 |
| whole run | 233.2 | 315.4 |

The model bench took 18.6 to 19.2 minutes a corner here. In a run of its own at tt on this machine its fit took about 11 minutes: the gain runs of codes 1, 4 and 7 (3.6 minutes), the tuning of eight bands (3.7), the stop-and-release runs (2.7) and the detector sweep (1.1). The cold start and relock runs take 3.1 to 4.1 minutes and the jitter estimate 3.2 to 3.8. The plan's share is 8 minutes a corner, and the gm-tail fault runs the whole bench again at every corner.

## The run on 57f31c4, with the flow

The routed logic joined on 57f31c4: .ci/run builds it before the sign-off (13 minutes of wall time and 29.0 CPU-minutes on four threads, outside the sum), the flow bench reads it (0.3 minutes), and the flow fault rebuilds it once inside the sign-off. The machine was slower again: the unchanged ring bench took 924 s at tt against 756 s on 1e7317a. The sum was 415.1 CPU-minutes, and .ci/run took 120 minutes of wall time on eight cores (13 for the flow build, 66 for the spec check, 40 for the faults), at CI's limit.

| Bench | 1e7317a | 57f31c4 |
|---|---|---|
| loop | 90.5 | 124.2 |
| model | 56.4 | 72.5 |
| ring | 37.5 | 45.5 |
| quad | 37.2 | 44.2 |
| spur | 14.8 | 18.6 |
| slip margin | 9.6 | 10.5 |
| standby | 3.6 | 5.1 |
| flow bench | not built | 0.3 |
| gm fault (model bench at three corners) | 55.3 | 59.6 |
| slip-detector fault | 7.6 | 8.3 |
| flow fault (one flow run on one thread) | not built | 21.2 |
| whole run | 315.4 | 415.1 |

The flow and its fault add about 21.5 CPU-minutes to the sum, against the 15 they were given. doc/notes/flow-route-cpu.md has what was tried on the flow's own CPU. The four threads of the build before the sign-off bought no wall time against two (12.9 minutes against 12.8 in a run of its own on two threads) and cost 29.0 CPU-minutes against about 20, so two threads would serve that build better.

## Three attempts, and what is left

1. Before 6577bc8, the loop bench's fit was narrowed to what the settling model reads, its calibration was started from kick probes and coarse runs, and the ring decks got their step ceiling. The run on 6577bc8 took 233.2 minutes, about 175 at the speed of the run before it.
2. The loop bench's fit left out the gain blocks of code 4 at 0.15 and 0.45 V (commit 740f54f). Its fit took 121 s at tt against 165 to 249 s before, and 215 to 291 s a corner in the run on 1e7317a on the slower machine.
3. The jitter estimate's ring runs at 100 steps a cycle (commit 0b38fee), about 3 CPU-minutes less in each of the six model bench runs. The run on 1e7317a took 315.4 minutes on a machine that ran the unchanged ring bench 1.65 times slower than the run on 6577bc8.

Each attempt took out what could go without losing accuracy, and the sum is still over the budget. With the present benches the budget is out of reach: the model bench alone runs six times, and the locked rows print bandwidth, peaking, jitter, relock and cold start under the one bench name model, so the gm-tail fault cannot be aimed at a shorter bench that measures only what bandwidth needs. What remains is a change of structure rather than a cut. The fit's tuning, gain and stop-and-release runs could each be shortened only by measuring less, and the loop bench's settling run (12.6 to 14.2 minutes a corner) and ten-cycle check (10.6 to 16.2) are already at the step that the kit's flip-flops and the ring's loads allow. The CPU sum stays on the pending list (ci-cpu).

## The run on ddc41bc, with the loop-gain bench

The bandwidth and peaking rows are now judged at every N on ring points measured at each lock, and a short loop-gain bench prints the same figures under rows of the project's own, so the gm-tail fault reruns that bench instead of the whole model bench. The loop bench runs at the logic's gm code, and the wake runs take vtune from the filter cell. The sign-off run of .ci/run on a clean clone of ddc41bc took 370.9 CPU-minutes and 90 minutes of wall time (14 for the flow build on two threads, 56 for the spec check, 21 for the faults). The machine ran the unchanged ring bench 1.26 times faster than in the run on 57f31c4 (734 s at tt against 924 s).

| Bench | 57f31c4 | ddc41bc |
|---|---|---|
| loop | 124.2 | 107.2 |
| model | 72.5 | 73.1 |
| loop-gain | not built | 28.1 |
| ring | 45.5 | 36.9 |
| quad | 44.2 | 36.9 |
| spur | 18.6 | 15.7 |
| slip margin | 10.5 | 9.4 |
| standby | 5.1 | 4.4 |
| gm fault | 59.6 (model bench at three corners) | 25.9 (loop-gain bench at three corners) |
| slip-detector fault | 8.3 | 8.9 |
| flow fault | 21.2 | about 20 |
| whole run | 415.1 | 370.9 |

This is the fourth attempt. Aiming the gm-tail fault at the loop-gain bench took about 34 CPU-minutes out of the faults and cut their wall time from 40 to 21 minutes, but the loop-gain bench itself runs at every corner in the spec check, so the sum fell by less. The model bench did not get longer overall: its lock-point ring runs (about 2 minutes a corner) were paid for by measuring Kpd only at the codes the rule can pick. Scaled by the ring bench to the speed of the run on 57f31c4, the sum would be about 465 minutes, the loop bench's settling run and ten-cycle check still the largest part. The budget stays out of reach with the present benches.

## Within the budget: the runs on c8167c7 and 7498720

Three more changes went in after ddc41bc (the fourth review's H8):

- the locked bandwidth and peaking rows read the loop-gain bench, so the project's own duplicate rows went, and the model bench measures Kpd only at the gm codes at 4.0 GHz that jitter, relock and cold start need;
- the ring's and the clock buffer's split devices are drawn once with m = k; the quad bench writes them out as their instances, and the other benches simulate one device line with m in place of m lines;
- the flow fault rebuilds the routed logic from the clock tree on (`make flow-from-cts`) over the placement that the build before the sign-off left, instead of running the whole flow again.

The sign-off run of .ci/run on a clean clone of c8167c7 took 177.4 CPU-minutes. It failed on two stale pending rows, and the gm-tail fault stopped at ss (doc/notes/gain-block-own-lock.md). The run on 7498720 passed (SIGNOFF OPEN, faults 4 of 4) in 155.7 CPU-minutes and 48 minutes of wall time on eight cores: 7.5 for the flow build on two threads (8.2 CPU-minutes, outside the sum), 34 for the spec check and 9 for the faults. Summed over each bench's corners, from the cpu_s that each bench prints:

| Bench | ddc41bc | 7498720 |
|---|---|---|
| loop | 107.2 | 62.9 |
| model | 73.1 | 20.9 |
| loop-gain | 28.1 | 12.8 |
| ring | 36.9 | 8.4 |
| quad | 36.9 | 15.4 |
| spur | 15.7 | 4.6 |
| slip margin | 9.4 | 3.5 |
| standby | 4.4 | 1.3 |
| gm fault (loop-gain bench at three corners) | 25.9 | 13.4 |
| slip-detector fault | 8.9 | 3.7 |
| flow fault | about 20 | about 8 (the flow's own count, 8.1) |
| whole run | 370.9 | 155.7 |

The loop bench at ff is the largest single part (27.7 minutes), because gm code 2 needs its 90-cycle rerun (14.5 minutes). The ring bench's own code changed between the runs (the segmented bank and the m = k drawing), so it cannot serve as the yardstick of machine speed used above, and part of the fall may be the machine. No bench was rerun on one machine to split the two. Scaled, not run: on a machine 1.65 times slower, as the run on 1e7317a was against 6577bc8, the sum would be about 257 minutes, and CI's 120 minutes on two cores would hold about 240 of them.

## Over again: the run on 1435e9f

The loop bench now finds each run's lock point from the charge per cycle, holds the check on its lock after calibrating it to 10 ppm, and runs 90 cycles after the step wherever the model needs more than 40 to settle (doc/notes/loop-lock-point.md). The gain blocks also hold each lead for two cycles (doc/notes/kpd-one-method.md). The .ci/run on 1435e9f took 233.0 CPU-minutes against the budget of about 200, with 75 minutes of wall time. Three direct runs of the loop bench ran on the same eight cores during it, and the unchanged benches came out slower than in the run on 7498720 (ring 10.0 against 8.4 minutes, quad 19.2 against 15.4), so part of the rise is the shared machine.

| Bench | 7498720 (min) | 1435e9f (min) |
|---|---|---|
| loop, tt / ss / ff | 18.3 / 17.0 / 27.7 | 30.1 / 44.3 / 41.0 |
| model | 20.9 | 25.6 |
| quad | 15.4 | 19.2 |
| loop-gain | 12.8 | 17.7 |
| ring | 8.4 | 10.0 |
| spur | 4.6 | 5.6 |
| whole run | 155.7 | 233.0 |

At ss the loop bench's check alone ran two lock-point sweeps and four calibration runs on transistors, and the settling run at gm code 3 needed its 90-cycle rerun. No cut has been made yet, and the run stays over its budget (ci-cpu-budget in signoff/pending). The cheapest cuts not yet tried are one sweep of three offsets in place of four, the check's calibration started from the settling run's slope, and the check at ss and tt dropped while the transistor ring's slowing after its start keeps it from holding lock there, which would leave those corners without the ratio.

## The fifth attempt: sweeps centred on the zero already found

In the run on 1435e9f the lock-point sweeps at ss needed a second sweep at every code and in the check, because the first sweep, centred on the fit's lock delay, found the zero 11.3 ps after it, outside the 10 ps that a sweep accepts. Each sweep after the first one now starts from the zero already found:

- a later gm code, and the check at the same code, sweep about the fit's lock delay plus the shift that the first settling run found;
- a rerun after a fall-back to the shorter step sweeps about the zero that its first run found.

The sweep measures the same charges at the same four offsets, only about a better centre. In a loop bench run at ss before the commit (make loop-runs CORNER=ss), gm code 4's zero fell 0.05 ps from its centre, so one sweep of 86 s did where two of 125 s had been needed, and the check's zero fell 1.9 ps from its centre, one sweep where two had been. The 40-cycle settling run at gm code 3 missed lock there again and ran for 90 cycles (346 s spent before the rerun), as in the run on 1435e9f. The model does not tell that case in advance: its own lock test holds at 40 cycles at ss code 3 and fails at tt code 2, while the transistors do the opposite.

The .ci/run on a clean clone of 426bbe8, with nothing else running on the eight cores, took 254.5 CPU-minutes and 74 minutes of wall time, and the flow build 9.5 CPU-minutes outside the sum. Every row's figure came out as on 1435e9f except the check ratio at tt and ss, but the unchanged benches took more CPU than there, so the machine ran slower and the sum rose although two sweeps fewer were made:

| Bench | 1435e9f (min) | 426bbe8 (min) |
|---|---|---|
| loop, tt / ss / ff | 30.1 / 44.3 / 41.0 | 34.6 / 45.1 / 46.5 |
| model | 25.6 | 29.0 |
| quad | 19.2 | 22.4 |
| loop-gain | 17.7 | 20.8 |
| ring | 10.0 | 10.2 |
| spur | 5.6 | 5.8 |
| gm fault (loop-gain bench at three corners) | not read | 18.9 |
| whole run | 233.0 | 254.5 |

The run stays over its budget (ci-cpu-budget in signoff/pending). What is left to cut, by structure:

- The 40-cycle settling run at ss gm code 3 misses lock and is run again for 90 cycles (5.7 CPU-minutes spent before the rerun). The model does not foresee it.
- The check's four calibration runs on transistors at each corner take 4 to 6 CPU-minutes a corner.
- The band bank's off plates settle over hundreds of ns after every start (doc/notes/ring-bank-floating-plates.md). A bank with a DC level on every node behind an off switch would let the check hold its lock at tt and ss, and it may need fewer calibration runs.

## The run on fc09052, the same design on a faster machine

fc09052 changed only documents after 426bbe8. The .ci/run on a clean clone of it, with nothing else running on the eight cores, took 226.2 CPU-minutes and 71 minutes of wall time, and the flow build 8.5 CPU-minutes outside the sum. Every row's figure came out as on 426bbe8, and every bench of the spec check took 9 to 23 % less CPU, while the gm fault's loop-gain runs took 4 % more, so the 28 CPU-minutes less are the machine's, not a cut:

| Bench | 426bbe8 (min) | fc09052 (min) |
|---|---|---|
| loop, tt / ss / ff | 34.6 / 45.1 / 46.5 | 30.2 / 42.3 / 42.4 |
| model | 29.0 | 23.9 |
| quad | 22.4 | 17.3 |
| loop-gain | 20.8 | 16.5 |
| ring | 10.2 | 8.8 |
| spur | 5.8 | 4.9 |
| gm fault (loop-gain bench at three corners) | 18.9 | 19.6 |
| whole run | 254.5 | 226.2 |

At ss the first settling run (gm code 3) again swept twice for its lock point, 11.3 ps after the fit's lock delay, and ran for 90 cycles after missing lock at 40 (1084.8 CPU-s in all). The run stays over its budget, and what is left to cut is as listed above.

## The ring decks on the held bank

After the band bank's level cell and hold resistors went in, the ring bench took 11.6 to 13.6 CPU-minutes a corner, against 2.5 to 3.0 in the sign-off run on 7498720. Those figures do not compare like with like. The earlier ones come from before the ring bench had its settling run (113 to 166 CPU-s a corner), and the later ones from runs made beside other benches, in which the quad bench at tt also took 17.1 minutes against 6.9 minutes here with one other bench beside it. Run side by side on one machine, with no other bench of ours beside them, the ring bench at tt took 325.8 CPU-s on 8281a0f (floating bank) and 431.8 CPU-s on 4a85432 (held bank), 1.33 times as much. Its sweep took 193 against 270 s and its settling run 84 against 116 s.

One deck of the sweep shows where the third goes. We took ring_sweep_13 of those runs (band 13, four vctrl points, 6.16 ns, trap, 7.5 ps largest step, uic from the running snapshot) and ran it on the cells of each commit with `rusage everything`. The load and factor times are the spread of two to three runs, because this machine's speed moved by up to a third while other work ran on it.

| Deck at tt | Devices | Equations | Time points (rejected) | Newton iterations | Device load | Factor |
|---|---|---|---|---|---|---|
| 8281a0f, floating bank | 279 | 782 | 865 (1) | 3834 | 4.1 to 5.2 s | 0.23 s |
| 4a85432, held bank | 351 | 965 | 860 (1) | 3855 | 6.1 to 6.9 s | 0.44 to 0.63 s |
| 4a85432, level cell as ideal sources (probe only) | 279 | 812 | 860 (1) | 3859 | 4.4 to 5.5 s | 0.31 s |

The held bank takes the same time points, the same rejected step and the same Newton iterations as the floating one. No node of the hold network or the level cell stiffens the integration, and no breakpoint or convergence trouble came with them. The only small steps are the twenty or so below 1 ps right after the uic start, on both designs. What grew is the work of each iteration. Device loading is about 89 % of the deck's CPU, and the level cell adds 72 BSIM-CMG instances to the 279, each with two internal nodes, so the matrix grows from 782 to 965 equations as well. With the level cell replaced by ideal sources the deck came back to the old load time. Starting an ngspice process costs 0.14 to 0.24 s (the same deck stopped at 2 ps), so the 36 processes of a ring bench run add less than 9 s, and running several decks in one process would save about 2 %.

A deck of the loop bench shows the same. The whole loop on transistors (band 13, gm code 4, 10 ns at 4 ps, Gear with KLU) took 38.3 s with the cells of 8281a0f and 41.9 s with those of 4a85432, on 2549 time points each and 10980 against 10890 iterations. That is the 9 % more devices (746 against 684, the pulser's and slip detector's redraw included). Most of the step from 30.2 to 69 CPU-minutes in the loop bench at tt must then come from the number of runs it made and from the machine. The loop bench itself was not rerun here.

### KLU in the ring decks

The ring decks used ngspice's default Sparse solver, while the loop bench's decks already use KLU. The ring decks now ask for KLU as well. On the deck above the factor and solve time fell from 0.66 to 0.82 s to 0.37 to 0.48 s, and the waveform stayed within 20 nV of the Sparse one. The decks carry no .noise, which KLU would break. The fit, quad and jitter benches build their ring decks through the same code and get it too.

| Run (schematic) | cpu_s | fmin, fmax | overlap_pct | vctrl_4g, Kvco | power_mw_4g | quad_error_deg | settle_ppm |
|---|---|---|---|---|---|---|---|
| ring, tt, 4a85432 | 387.1 | 1.4096, 8.2107 GHz | 172.13 | 0.33542 V, -3.7565 GHz/V | 1.9623 | 0.4178 | 0.423 |
| ring, tt, with KLU | 365.3 | 1.4096, 8.2107 GHz | 172.13 | 0.33542 V, -3.7565 GHz/V | 1.9623 | 0.4178 | 0.415 |
| ring, tt, 4a85432, again | 319.9 | 1.4096, 8.2107 GHz | 172.13 | 0.33542 V, -3.7565 GHz/V | 1.9623 | 0.4178 | 0.423 |
| ring, tt, with KLU, again | 304.4 | 1.4096, 8.2107 GHz | 172.13 | 0.33542 V, -3.7565 GHz/V | 1.9623 | 0.4178 | 0.415 |
| ring, ss, 4a85432 | 347.9 | 0.83427, 6.0944 GHz | 75.326 | 0.32451 V, -3.0936 GHz/V | 1.5424 | 1.6084 | 2.223 |
| ring, ss, with KLU | 318.7 | 0.83427, 6.0944 GHz | 75.326 | 0.32451 V, -3.0936 GHz/V | 1.5424 | 1.6084 | 2.249 |
| ring, ff, 4a85432 | 398.1 | 2.4647, 10.530 GHz | 244.37 | 0.3351 V, -3.329 GHz/V | 2.7582 | 0.1096 | 0.276 |
| ring, ff, with KLU | 387.3 | 2.4647, 10.530 GHz | 244.37 | 0.3351 V, -3.329 GHz/V | 2.7582 | 0.1096 | 0.276 |

Each pair of tt and ss runs ran side by side, and the two ff runs each beside a quad bench run. KLU takes 3 to 8 % off the ring bench and leaves every figure the same, settle_ppm within its floor of about 1 ppm. The quad bench at tt, whose Gear decks hold the whole divider and slip detector, took 414.3 CPU-s before and 369.8 CPU-s with KLU (each beside a ring bench at ff), and 435.9 against 373.3 CPU-s in a pair run side by side, 11 to 14 % less, with the same figures to every printed digit (worst error 3.8133 degrees, nominal 1.3229 degrees, band 11 at 0.3136 V). The loop-gain bench at tt, whose ring runs go through the fit's sweeps, took 323.9 against 304.5 CPU-s side by side, and its figures moved in the sixth digit at most (bw_min_mhz 6.07126 and 6.07127, peaking_db 1.0672 in both).

### A level cell with fewer devices, not kept

The cell's nine unit lines and level34 are each a gate of two or three inputs, built from parallel pass devices and a series pull-down. Each can also be written as a two-device multiplexer. level3_0, for example, takes vbank through its pass device while band0 is low, and follows level3 through one device gated by band0 while band0 is high. That removes 26 devices (72 to 46) and the thirteen stack nodes. At the operating point every level line came within 70 uV of the present cell's at all 32 codes, running and in standby, and the supply current within 10 nA. In the ring bench at tt (netlist edited, KLU, 294.5 CPU-s in a run not made side by side) bands 0 to 7 and 16 to 31 read within 110 ppm of the present cell. Bands 8, 9, 11 and 13 to 15 read up to 580 ppm off, and bands 10 and 12 read 3400 to 5000 ppm fast and 3000 to 4300 ppm slow. Bands 8 to 15 switch band3 on and band4 off, where level34 and the unit lines now hang on level4 and level3 through a chain of devices. The cell is not the same circuit while the ring runs, so it was left out.

### What is left

The extra third is the cost of the level cell's devices, and the design needs them. At tt every run on both designs also repeats band 12 at 0.6 of the step, after a time step collapse at 7.5 ps on the sampler's drive nodes (note "Ring decks stopped on vctrl at their largest step"), which costs one more deck of about 10 s.

## The run on f7f6ee4, on the held bank

The .ci/run on a clean clone of f7f6ee4 took 259.6 CPU-minutes summed over every process and 74 minutes of wall time on eight cores (spec check 50, faults 16), and the flow build 13.6 CPU-minutes outside the sum. In the last 15 minutes of the faults a second .ci/run shared the machine. Since fc09052 the ring carries the band bank's level cell (about a third more CPU a ring deck), the ring and model benches run a release from standby (about a minute a corner each), the ring decks solve with KLU, the check's calibration converges at ss, and the logic's gm code moved to 5 and 6 at ss.

| Bench | fc09052 (min) | f7f6ee4 (min) |
|---|---|---|
| loop, tt / ss / ff | 30.2 / 42.3 / 42.4 | 34.6 / 41.6 / 36.6 |
| model | 23.9 | 31.4 |
| ring | 8.8 | 21.7 |
| loop-gain | 16.5 | 21.4 |
| quad | 17.3 | 20.1 |
| spur | 4.9 | 6.5 |
| slip margin | not read | 3.9 |
| standby | not read | 2.4 |
| gm fault (loop-gain bench at three corners) | 19.6 | 23.3 |
| flow fault | not read | 10.5 |
| slip-detector fault | not read | 4.4 |
| whole run | 226.2 | 259.6 |

CI has two cores and 120 minutes, so 259.6 CPU-minutes cannot finish there: the run must come down by about a quarter. The loop bench is still the largest part. At ss gm code 5 missed lock after 40 cycles and ran again for 90 (315 CPU-s spent before the rerun, not foreseen by the model's 32 ns); at ff every settling and check deck falls back to the 3 ps step; and the check's transistor calibration takes 4 to 6 CPU-minutes a corner. A run that misses lock at 40 cycles could continue from its own end instead of starting again, and the ring's level cell is the one added cost that the design needs (see A level cell with fewer devices, not kept).

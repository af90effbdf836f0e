# The ten-cycle check on the held bank

On the held band bank the loop bench at tt (c56c9d8, outside CI, 69 CPU-minutes) locked both settling runs (gm codes 3 and 4) and met model_agreement (7.7 %). The ten-cycle check on transistors corrected the right way, 17.1 ps over ten cycles against the model's 11.5 ps (ratio 1.50), where on the floating bank it went the wrong way (-1.59). Its last four held cycles still spanned 5.35 ps, with a trend of 1.78 ps a cycle, so the check had not reached its lock before its 10 ps step. The bank's own settling reads under 3 ppm after 20 ns at every corner, so the trend comes from the check's start (its filter and the lock point found in its own deck), not from the bank.

The lock rows now need the check held within 2 ps over its held cycles and its ratio within 0.7 to 1.3 (design review K1), so both read 0 at tt. That is the flag doing what it should on a run that did not hold lock: t_held = 0, t_ratio_ok = 0 and locked = 0 beside two settling runs with locked = 1. ss and ff had not been run on this design outside CI.

## Why the ring moved over the held cycles

The trend came mostly from the ring's own start. Started from rest with the bank's held nodes and lines at their nominal level, the transistor ring runs 2.5 % fast in its first nanosecond at tt (0.66 % at ss) and settles only after 10 to 12 ns. The ring's first swing pushes the bank's plates and level lines up by about 75 mV at ss, and they come back through their hold resistors over a few nanoseconds (the note on the check's calibration at ss gives the probe). The calibration's window of 6 to 14 ns read that tail, so the ring started the closed runs a few hundred ppm off its calibration, and the check's ring moved by the same amount while held.

| Attempt | Run | tt | ss |
|---|---|---|---|
| band bank started at the held level, every node (before) | c56c9d8, whole bench, tt | span 5.35 ps, trend 1.78 ps a cycle, ratio 1.50 | calibration failed (46aa085, CI) |
| switched nodes started at vss, held ones at the held level, as the ring bench starts them | 4a85432 with that start, whole bench | span 5.27 ps, trend 1.76 ps a cycle, ratio 1.49, 5 calibration runs | calibration failed (-34.3 ppm after 6 runs) |
| first run 15 ns from rest, every later run from the ring's state at the end of the one before | working tree of 6e0cba5, check alone on the stored fit | span 1.10 ps, trend 0.37 ps a cycle, ratio 1.10, 2 calibration runs | span 1.28 ps, trend -0.43 ps a cycle, ratio 0.67, 2 calibration runs |

The band-dependent start made no difference, because a switched node is discharged by its own switch within picoseconds. Handing the ring's state on from run to run removed most of the trend. The state is that of the ring, its bank with the level lines and vbank, its phases and the dummy ring load, read at a ring edge near the end of the run before. What is left is about 100 ppm with the gm on against the same mean vtune with the gm off (slow at tt, fast at ss), which the gm-off calibration cannot see. We have not found its cause. Candidates are the gm's load on the sampler's outputs and, through the sampler, on the ring. At ss it is what leaves the ratio at 0.67: the held trend of -0.42 ps a cycle, taken out over ten cycles, is 4.2 ps of the 9.6 ps that the ring came back.

The whole bench on 6e0cba5 (`signoff sim`, schematic, one corner at a time) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| check calibration | -4.7 ppm in 2 runs | -0.42 ppm in 2 runs | -3.0 ppm in 3 runs, every run at 3 ps |
| held span, trend | 1.11 ps, 0.37 ps a cycle | 1.25 ps, -0.42 ps a cycle | 0.41 ps, 0.14 ps a cycle |
| check ratio | 1.095 (model 8.85 ps) | 0.677 (model 8.08 ps) | 0.908 (model 7.52 ps) |
| t_held, t_ratio_ok, locked | 1, 1, 1 | 1, 0, 0 | 1, 1, 1 |
| settling run | gm code 3: locked, 60 ns after 90 cycles (model 64 ns); gm code 4: locked, 52 ns (model 48 ns) | gm code 4: locked, 44 ns (model 40 ns) | gm code 2: locked, 68 ns after 90 cycles (model 188 ns) |
| model_agreement | 7.7 % | 9.1 % | 176.5 % |
| CPU of the check | 846 s | 645 s | 1019 s |
| CPU of the bench | 2538 s | 1286 s | 2044 s |

At ff every run of the check stopped on "timestep too small" at 4 ps and was run again at 3 ps, and the settling run went to 90 cycles, so the bench took 34 minutes. At tt gm code 3 held no lock 40 cycles after its step (its model settles in 64 ns, which leaves exactly 40 cycles) and ran again for 90, 1013 CPU-s for that code alone, so the bench took 42 minutes. Only ss stays within 25 CPU-minutes. A calibration that keeps to 3 ps once a run of its deck has fallen back would save most of the lost attempts. It has not been tried.

Finding why the ring runs about 100 ppm off with the gm on, and a longer hold before the step, are the next things to try.

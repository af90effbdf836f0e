# The band bank's off plates float, and the ring's frequency follows them

## What was seen

With every block on transistors, the ring in the closed deck slows steadily after the deck starts from zero. It is strongest at tt and ss. It keeps the ten-cycle check from holding lock there and the direct run from locking there (Loop bench: starting from the lock the transistors hold).

## Runs

All the runs below were made at tt on 3698a22, in a scratch folder, with `whole_loop.deck` patched from a script. Unless a row says otherwise, they used:

- band 13, the fit's 4.0 GHz band, where band1 and band4 are off;
- the gm and the charge pump off, and vtune held at 0.325 V by the filter;
- the deck's usual start, from zero with the ring's start kick.

| Run | What was changed | Ring period |
|---|---|---|
| closed deck, every node saved on a 37 ps grid | nothing | 250.03 ps at 8 ns, 250.34 ps at 44 ns |
| closed deck | samp_en low: sampler and dummy loads off | 249.35 ps at 8 ns, 249.66 ps at 44 ns |
| closed deck | ringload, clock buffer, divider, PFD, charge pump and slip detector as their stand-ins | 232.87 ps at 2 ns, 233.20 ps at 44 ns |
| closed deck | the bank's switch devices replaced by resistors: 1 ohm for a switch that is on, 1 Tohm for one that is off | 214.30 ps at 2 ns and at 44 ns, within 0.01 ps, with no trend |
| the ring bench's deck (ring and the loop's loads), vctrl 0.3045 V, 1.2 us | nothing | 4.0009 GHz at 2 ns, 4.0062 GHz at 100 ns, 4.0042 GHz from 600 ns on |

The ring runs faster with resistors in place of the switches because their junctions are gone. The drift went with the switch devices and with nothing else that was taken out.

In the first run every node was saved and averaged over 8 ns windows. The only nodes that sit still within a window and move between windows are the band bank's floating nodes: the bottom plates, segment rails and unit nets behind switches that are off (plate1, plate4, rail34 and the unit nets on them).

- In the banks of ph2 and ph4, which the deck's start kick sets high while the plates start at 0 V, they sat at 0.13 to 0.21 V and rose by about 0.8 mV/ns.
- In the other six banks they sat at 0.29 to 0.33 V and fell by 0.2 to 0.3 mV/ns.
- Read as a relaxation from both sides towards one level, both populations give about 0.28 V and a time constant of about 155 ns (157 and 155 ns on rail34).

In the ring bench's deck, which starts every ring node at a running level and the plates at 0 V, the same nodes settled over about 400 ns. Plate4 went from 0.18 to 0.25 V and rail34 from 0.13 to 0.19 V, and the frequency moved with them.

Runs that started the floating nodes at chosen levels through initial conditions did not hold those levels: at the first time point plate4 sat at 0.49 V against the 0.24 V asked. No run has therefore started with the bank already settled, and those runs are not used here.

## Cause

A unit capacitor whose switch is off has nothing that sets the DC level of its bottom plate. The same holds for a segment rail whose footer is off. The level is set only by the switch devices themselves:

- their forward conduction when the ring's swing pushes the plate below ground;
- their off leakage while the plate is above ground.

Both currents are small, so after a start or a band change the level settles over hundreds of ns, and the ring's load, and with it its frequency, moves until it has. With the switches replaced by linear resistors the drift is gone.

At ff the switches leak more, which is consistent with the smaller drift seen there. No run at ff or ss was made for this note.

## What it touches

- The ring bench reads each band a few periods after its start, with the plates at 0 V. In the run above, the 4.0 GHz band ran 1300 ppm faster 100 ns later and ended 820 ppm faster. The tuning fit's errors (about 0.6 %) are larger than this, but the closed deck and the check see the drift while they run.
- In the closed deck the start kick leaves the banks of ph2 and ph4 at other levels than the rest. Their drift is larger there, 1250 ppm in 36 ns, and it slows the ring rather than speeding it.
- In the product, every band change during band search leaves the off plates to settle over hundreds of ns. That is inside the count windows (256 ns and more), so a band's count depends on how long ago the band was switched in.

## Fix, not made yet

Every node behind an off switch needs a DC level of its own. One way is a weak pull-up to the supply that is on while the switch is off. Its impedance at 4 GHz must stay far above the unit's reactance, so that an off unit still leaves the node alone. It also reverse-biases the off switch's junction, which lowers the off capacitance.

The bank then has to be fitted again, and the band plan, the ring bench and every row after it rerun. This belongs with the ring's revision against the revised ring row of the plan, together with the headroom at ss and ff.

Until then, the check's ratio at tt and ss and the direct runs at tt and ss stay open (ring-start-drift in signoff/pending).

## Settling in the ring bench

The ring bench now measures the drift itself. After the tuning sweep it runs the band at 4.0 GHz at its vctrl for 50 ns from the running snapshot with the bank's nodes at 0 V. It then switches the band bits, through the deck's 100 ohm with 20 ps edges, to the neighbour whose code differs in the most bits, and runs 50 ns more. The frequency is read in windows of 20 ring periods, and the ring_settle row takes the worst move more than 20 ns after the start or the band change against the last 20 periods before the segment ends.

The tt and ss runs were made on the schematic, on 8281a0f, with `signoff sim signoff/tether.toml ring --corner tt` (and `--corner ss`). A rerun at tt on 3fdf9c7, which changed only the log, gave the same figures in 121 CPU-seconds, and the ff run was made on 4e110cf:

| Corner | Band change | Worst move after the start | Worst move after the band change | CPU of the settling run |
|---|---|---|---|---|
| tt | 13 to 14 | 482 ppm (slow) | 23 ppm (slow) | 117 s |
| ss | 6 to 5 | 243 ppm (fast) | 20 ppm (slow) | 113 s |
| ff | 22 to 21 | 80 ppm (slow) | 30 ppm (slow) | 166 s |

At tt the ring starts 2170 ppm slow and speeds up through the whole 50 ns, from 482 ppm slow at 20 ns to 56 ppm slow at 40 ns. Over the same time the mean of bank 0's plate4 rose from 0.05 V (first ns) to 0.20 V (20 ns) and 0.22 V (50 ns). The segment's own end is still moving, so the figure is smaller than the move against the settled ring.

At ss the ring starts 460 ppm slow, runs 370 ppm fast at 10 to 15 ns and then falls back towards the segment's end (243 ppm fast at 20 ns, 24 ppm at 40 ns). Bank 0's plate4 and rail34 reached 0.22 V by 20 ns and moved by less than 10 mV after that, as the switches' larger off leakage at ss (about 19 times that at tt) would give, while the frequency still moved by 243 ppm. Only bank 0's nodes were saved, so which nodes carry the rest of the move at ss is still open.

After the band change tt and ss move by about 20 ppm, from the nodes that the change leaves floating (at ss, plate1 went from 0 to 0.21 V within 20 ns and to 0.24 V by 50 ns).

At ff the row is met on this bank, and that is not evidence that the bank settles there. The ring speeds up steadily through both segments, by 226 ppm over the start segment and still by about 3 ppm/ns at its end, and rail34 of bank 0 was still rising at 50 ns. The row compares each window with the segment's own last 20 periods, so a drift much slower than the 50 ns segment reads only as its slope over the last 25 ns. The fixed bank should be judged at ff with that in mind, for example by a longer segment there.

The first version of the measurement read ph0 over ph4 from the end edges of 12-period windows. With every switch device of the bank replaced by an ideal switch (1 ohm on, 1 Tohm off), where nothing should move, it scattered by up to 61 ppm from window to window, because at 35 steps a period an edge's error depends on where it falls between time points. Reading each window as the least-squares slope of its crossing times, averaged over both crossings of all four complementary pairs, brought that floor to 0.7 ppm after the start and 1.7 ppm after the band change at the same step (0.3 and 0.2 ppm at 70 steps a period).


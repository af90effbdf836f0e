# The band bank's off plates float, and the ring's frequency follows them

## What was seen

With every block on transistors, the ring in the closed deck drifts after the deck starts from zero. At tt and ss it slows, and at ss it slows fastest in the first 40 ns. This keeps the ten-cycle check from holding lock at tt and ss (the ring left its lock by 3.6 ps at tt and 13.0 ps at ss over the check's last four held cycles, against 0.4 ps at ff) and the direct run from locking there (Loop bench: starting from the lock the transistors hold).

## How an off plate finds its level

A unit capacitor whose switch is off has nothing that sets the DC level of its bottom plate. The same holds for a segment rail whose footer is off, for the unit nets on such a rail, and for net10 between the band3 and band4 footers when both are off. The ring's swing reaches these nodes through their capacitors, and only the switch devices on them move charge:

- while the node is above ground, the off switch leaks charge out of it;
- while the swing pushes it below ground, the switch conducts with drain and source swapped and its gate above the lower terminal, so charge flows in.

The second current grows exponentially with the depth of the dip, so the pair rectifies. The node settles at the level where the charge that leaks out over a cycle equals the charge that flows in on the dips. The level and the time it takes both depend on temperature, and the corner's name says nothing about which way. Off leakage follows temperature. A one-fin nmos_lvt with gate and source at 0 V gives:

| Drain | ss (125 C) | tt (25 C) | ff (-40 C) |
|---|---|---|---|
| 0.30 V (off leakage) | 1.66 nA | 0.088 nA | 0.0041 nA |
| -0.05 V (conduction on a dip) | -4.53 nA | -0.40 nA | -0.030 nA |
| ratio of the two | 2.7 | 4.6 | 7.4 |

(DC sweep of one device in each corner's models at its temperature.) At ss a dip of 50 mV conducts only 2.7 times the off leakage, so the balance needs deeper and longer dips than at tt, and for the same swing it lies lower. At ff the leakage is twenty times smaller than at tt, so a plate above ground barely moves at all, and a plate that starts below its level is pumped up by its dips alone.

## Runs at tt

These runs were made at tt on 3698a22, in a scratch folder, with `whole_loop.deck` patched from a script. Unless a row says otherwise, they used:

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

In the first run every node was saved and averaged over 8 ns windows. The only nodes that sit still within a window and move between windows are the band bank's floating nodes (plate1, plate4, rail34 and the unit nets on them).

- In the banks of ph2 and ph4, which the deck's start kick sets high while the plates start at 0 V, they sat at 0.13 to 0.21 V and rose by about 0.8 mV/ns.
- In the other six banks they sat at 0.29 to 0.33 V and fell by 0.2 to 0.3 mV/ns.
- Read as a relaxation from both sides towards one level, both populations give about 0.28 V and a time constant of about 155 ns (157 and 155 ns on rail34).

The longer run at tt on e412e72 below does not bear this reading out. The banks not kicked only leak down there, at a steady rate, and the kicked banks rise by conduction on their dips, which is not one exponential. Neither population had reached its level after 88 ns.

In the ring bench's deck, which starts every ring node at a running level and the plates at 0 V, the same nodes settled over about 400 ns. Plate4 went from 0.18 to 0.25 V and rail34 from 0.13 to 0.19 V, and the frequency moved with them.

Runs that started the floating nodes at chosen levels through initial conditions did not hold those levels: at the first time point plate4 sat at 0.49 V against the 0.24 V asked. No run has therefore started with the bank already settled, and those runs are not used here.

## Runs at every corner on e412e72

The same deck was run at ss, tt and ff on e412e72, on the schematic, in corner folders that `signoff sim` wrote, with `whole_loop.deck` patched from a script in a scratch folder. Each corner ran at the fit's 4.0 GHz band, with the gm and the charge pump off, the reference running from 6 ns, and the usual start from zero with the start kick. vctrl and the filter's start offsets came from the loop bench's coarse start in the same deck (three 5 ns runs and the kick probes), so vtune stayed within 0.4 mV of that vctrl from 2 ns on. Each corner ran twice, with the switch devices and with the resistors of the tt run above. The device runs carried a 0 V source at each bank switch's terminals to read its current, which changes nothing in the circuit.

| Corner | Band | Off switches | vctrl | Step | Length | CPU, devices | CPU, resistors |
|---|---|---|---|---|---|---|---|
| ss (0.665 V, 125 C) | 6 | band0, band3, band4 | 0.3064 V | 4 ps | 88 ns | 555 s | 433 s |
| tt (0.70 V, 25 C) | 13 | band1, band4 | 0.3245 V | 4 ps | 88 ns | 691 s | 561 s |
| ff (0.735 V, -40 C) | 22 | band0, band3 | 0.3313 V | 3 ps | 76 ns | 735 s | 582 s |

Finding vctrl and the start offsets took another 129 s at ss, 113 s at tt and 173 s at ff. At ff the 4 ps step stopped on a time step too small in the coarse runs, so every ff run used 3 ps.

Ring period, mean over 8 ns windows (the last ff window is 72 to 76 ns):

| Window | ss, devices | ss, resistors | tt, devices | tt, resistors | ff, devices | ff, resistors |
|---|---|---|---|---|---|---|
| 0 to 8 ns | 250.176 ps | 225.603 ps | 250.074 ps | 214.253 ps | 250.040 ps | 246.497 ps |
| 8 to 16 ns | 250.192 ps | 225.576 ps | 249.938 ps | 214.233 ps | 250.030 ps | 246.553 ps |
| 16 to 24 ns | 250.423 ps | 225.604 ps | 249.986 ps | 214.230 ps | 250.023 ps | 246.543 ps |
| 24 to 32 ns | 250.568 ps | 225.630 ps | 250.047 ps | 214.231 ps | 250.017 ps | 246.550 ps |
| 32 to 40 ns | 250.670 ps | 225.606 ps | 250.113 ps | 214.231 ps | 250.012 ps | 246.549 ps |
| 40 to 48 ns | 250.705 ps | 225.615 ps | 250.185 ps | 214.228 ps | 250.010 ps | 246.541 ps |
| 48 to 56 ns | 250.741 ps | 225.636 ps | 250.263 ps | 214.226 ps | 250.008 ps | 246.554 ps |
| 56 to 64 ns | 250.769 ps | 225.611 ps | 250.365 ps | 214.227 ps | 250.006 ps | 246.543 ps |
| 64 to 72 ns | 250.790 ps | 225.611 ps | 250.427 ps | 214.229 ps | 250.005 ps | 246.553 ps |
| 72 to 80 ns | 250.796 ps | 225.641 ps | 250.514 ps | 214.228 ps | 250.007 ps | 246.553 ps |
| 80 to 88 ns | 250.797 ps | 225.610 ps | 250.583 ps | 214.227 ps | | |

With the devices, the ring at ss slowed by 0.62 ps (2480 ppm) and had settled by about 70 ns. At tt it slowed by 0.65 ps (2580 ppm) from 12 ns on, at a steady 0.008 ps/ns that had not eased by 88 ns. At ff it sped up by 0.035 ps (140 ppm) over 70 ns and was still moving. With resistors no corner has a trend (within 0.07 ps at ss and 0.03 ps at tt and ff after the first window). At ss vtune rose by 0.37 mV over the run in both decks, which is worth about 220 ppm of the 2480; at tt and ff it moved by less than 0.1 mV after 8 ns.

Read as the check's held cycles would read it, the ring's edges left the period of their first reference cycle over four reference cycles starting at 6 to 18 ns by 6.6 to 11.0 ps at ss, 1.7 to 3.1 ps at tt and -0.2 to -0.6 ps at ff. The check saw 13.0, 3.6 and 0.4 ps with the gm on. The resistor runs give 0.4 to 1.2 ps here, from the reference's kicks alone.

Node levels, mean over whole ring cycles in each 8 ns window, in bank 0 (like the other five banks not kicked) and in bank 2 (ph2, kicked high, like bank 4). A segment rail stands for the group that its on units join to it. The time constant is a fit of one exponential to the windows after 8 ns.

| Corner, node | 4 ns | 12 ns | 28 ns | 44 ns | 68 ns | last window | Time constant |
|---|---|---|---|---|---|---|---|
| ss, bank 0, plate3 (with net2, net3) | 0.278 V | 0.260 V | 0.235 V | 0.225 V | 0.221 V | 0.220 V | 17 ns |
| ss, bank 0, plate4 (with net5, net6) | 0.281 V | 0.263 V | 0.240 V | 0.231 V | 0.227 V | 0.227 V | 17 ns |
| ss, bank 0, rail34 (with net8, net9) | 0.270 V | 0.256 V | 0.238 V | 0.231 V | 0.227 V | 0.227 V | 18 ns |
| ss, bank 0, plate0 | 0.265 V | 0.257 V | 0.243 V | 0.234 V | 0.226 V | 0.223 V | 37 ns |
| ss, bank 0, net1, net4 | 0.257, 0.276 V | 0.257, 0.274 V | 0.246, 0.263 V | 0.229, 0.247 V | 0.212, 0.231 V | 0.209, 0.227 V | 68, 70 ns |
| ss, bank 0, net7 | 0.168 V | 0.165 V | 0.150 V | 0.134 V | 0.124 V | 0.123 V | 34 ns |
| ss, bank 0, net10 | 0.016 V | 0.013 V | 0.006 V | 0.002 V | 0.001 V | 0.000 V | 20 ns |
| ss, bank 2, plate3, plate4, rail34 | 0.16 V | 0.21 V | 0.22 V | 0.22 V | 0.22 V | 0.22 to 0.23 V | 11 ns |
| ss, bank 2, plate0, net1, net4 | 0.13 to 0.14 V | 0.18 to 0.19 V | 0.20 to 0.21 V | 0.21 to 0.22 V | 0.21 to 0.22 V | 0.21 to 0.23 V | 14 to 17 ns |
| tt, bank 0, rail34 (with net7, net9, net10) | 0.346 V | 0.343 V | 0.338 V | 0.332 V | 0.325 V | 0.319 V | still linear |
| tt, bank 0, plate4 (with net4, net6) | 0.306 V | 0.304 V | 0.301 V | 0.298 V | 0.294 V | 0.292 V | still linear |
| tt, bank 0, plate1, net2 | 0.292, 0.281 V | 0.291, 0.280 V | 0.290, 0.277 V | 0.289, 0.274 V | 0.287, 0.270 V | 0.286, 0.268 V | still linear |
| tt, bank 2, plate4 | 0.145 V | 0.181 V | 0.203 V | 0.213 V | 0.223 V | 0.227 V | not one exponential |
| tt, bank 2, rail34 | 0.095 V | 0.131 V | 0.153 V | 0.163 V | 0.171 V | 0.175 V | not one exponential |
| ff, bank 0, plate3 | 0.328 V | 0.328 V | 0.327 V | 0.327 V | 0.327 V | 0.327 V | about 2 us |
| ff, bank 0, rail34 | 0.306 V | 0.306 V | 0.306 V | 0.305 V | 0.305 V | 0.304 V | about 2 us |
| ff, bank 0, plate0, net1, net4 | 0.27 to 0.30 V | | | | | within 1 mV of 4 ns | 0.3 to 2 us |
| ff, bank 2, plate3 | 0.116 V | 0.144 V | 0.162 V | 0.171 V | 0.180 V | 0.182 V | not one exponential |
| ff, bank 2, rail34 | 0.149 V | 0.177 V | 0.194 V | 0.203 V | 0.212 V | 0.214 V | not one exponential |

At ss every node of bank 0 fell from where the start left it to a level 40 to 60 mV lower, and every node of bank 2 rose to the level its counterpart in bank 0 reached. The segment rails took 11 to 18 ns. Plate0 and the unit nets net1, net4 and net7, which hang behind switches of 1 to 3 fins on a rail that floats itself, took 34 to 70 ns in the banks not kicked. In the last window the plates and rails of every bank swung from about -0.05 to 0.51 V. Plate4 of bank 0 spent 34 % of each cycle below ground there, against 3 % in the first 8 ns. The resistor run held every floating node where the start left it (0.17 to 0.29 V in bank 0, -0.22 to -0.37 V in bank 2), because 1 Tohm on some fF holds a charge for milliseconds.

At tt the nodes of bank 0 fell steadily by 0.1 to 0.4 mV/ns. Their dips reached at most 10 mV below ground (plate1 and net2) and stayed 3 to 90 mV above it on plate4 and rail34, so they fell by leakage alone and had not slowed by 88 ns, which leaves their time constant and their level undetermined. The nodes of bank 2 rose from 0.10 to 0.15 V by about 80 mV, fast at first and at 0.25 mV/ns at the end, while their dips shrank from -0.10 to about -0.07 V.

At ff the nodes of bank 0 stayed within 2 mV of where the start left them (0.29 to 0.33 V on the rails and plate0), drifting down by 0.006 to 0.027 mV/ns. Their plates dip to 0 V at most, so only the off leakage moves them, and a one-exponential fit gives 0.3 to 2 us. The nodes of bank 2 started 0.16 to 0.21 V below them and rose by about 65 mV. At 72 ns their plates still dipped to -0.09 to -0.10 V and spent 38 to 40 % of each cycle below ground, and they were still rising by 0.4 mV/ns, 0.09 to 0.15 V short of bank 0.

The rise of the kicked banks at tt and ff is not one exponential: at ff a fit from 8 ns gives 32 ns and one from 28 ns gives 47 ns, because the charge pumped in on the dips falls off exponentially as the dips shrink. From the rates seen, the kicked banks need hundreds of nanoseconds at least to meet the others at tt and ff, and more as their rise slows.

The switch currents fit these rates, though their window means are good only to about 10 nA, because the displacement currents through the junctions are large. At ss the band4 footer of bank 0 (135 fins) passed 170 nA net out of plate4 in the first 8 ns and nothing beyond that error from 48 ns on. At 1.66 nA a fin its leakage alone would move the roughly 70 fF on plate4 by about 3 mV/ns, against 2.3 mV/ns seen in the first 8 ns. At tt and ff the currents are below what the method resolves.

## Cause

At every corner the drift is the bank's floating nodes moving, through their own switch devices, from the level at which the start leaves them towards the level at which leakage and conduction on the dips balance. In the six banks not kicked the start leaves the nodes above that level, with dips that barely reach ground, so leakage pulls them down. In the banks of ph2 and ph4 the start leaves them well below it, and conduction on their deep dips pumps them up. With the switches replaced by linear resistors the drift is gone at every corner. What differs between corners is how fast the two populations move.

The ring slows as the nodes of the banks not kicked fall and speeds up as those of the kicked banks rise, and every corner follows this sign: at ss and tt both populations move and the fall of the six banks outweighs the rise of the two, and at ff only the kicked banks move. The runs do not isolate how the level sets the load. Conduction on the dips cannot be all of it, because at tt the ring slowed while the share of the cycle that the rails spent below ground fell. The off switches' junction capacitance, which grows as their reverse bias falls and sits in series with each off unit, fits every corner, but no run measured it.

At ss the leakage is about 19 times that at tt, so the banks not kicked fall fast, by 40 to 60 mV to a balance where their plates spend a third of each cycle below ground (at 125 C a 50 mV dip conducts only 2.7 times the off leakage). A reading in which the fast leakage ends the drift before the check's held cycles misses how long the fall still takes: 11 to 18 ns on the segment rails and 34 to 70 ns on plate0 and the unit nets behind small switches on floating rails. So the ring's period moves most steeply from 8 to 40 ns after the start, which is where the check holds its lock (0.024 ps/ns from 8 to 32 ns, three times the tt rate). With about 220 ppm from vtune, the ring slows by 2480 ppm in all and then stops. With the gm off this gave 7 to 11 ps over four reference cycles, against the check's 13.0 ps.

At tt the same fall runs about ten times slower, at 0.1 to 0.4 mV/ns, and had not eased after 88 ns, while the kicked banks rose. The ring slowed at a steady 0.008 ps/ns, which gave 2 to 3 ps over four reference cycles against the check's 3.6 ps. The dips on plate4 and rail34 had not yet reached ground, so we expect the fall, and the drift, to go on for hundreds of nanoseconds.

At ff the leakage is about 20 times smaller than at tt, so the banks not kicked hardly move, with time constants of microseconds. Only the kicked banks move, pumped up by their dips, and the ring speeds up by 140 ppm over the run. That is why the check held its lock at ff. The settling itself is the slowest of the three: the banks not kicked take microseconds, and the kicked banks were still 0.09 to 0.15 V short after 76 ns.

## What it touches

- The ring bench reads each band a few periods after its start, with the plates at 0 V. In the ring bench's deck at tt above, the 4.0 GHz band ran 1300 ppm faster 100 ns later and ended 820 ppm faster. The tuning fit's errors (about 0.6 %) are larger than this, but the closed deck and the check see the drift while they run.
- In the closed deck the start kick leaves the banks of ph2 and ph4 far below the rest, and the other six banks start above their balance. At ss the drift is over within about 70 ns, at tt it lasts hundreds of nanoseconds, and at ff microseconds.
- In the product, a switch that opens during band search leaves its plate at 0 V, as the kicked banks' plates start here. From the rates above it would settle within about 70 ns at ss, over hundreds of nanoseconds at tt and over microseconds at ff, which is inside the count windows (256 ns and more) and the relock and Kvco windows. No band change was run.

## Fix

The fix must give every node behind an off switch (plate0 to plate4, rail34, net1 to net9 and net10) a DC path of its own that holds it near 0.3 V while its switch is off, and the node must settle there within 20 ns at every corner. The path's impedance at 4 GHz must stay far above the unit's reactance, so that an off unit still leaves the ring node alone. A node held at 0.3 V keeps its dips near or above ground (the plates swing by 0.56 V at ss and 0.61 V at ff), so the off switch hardly conducts on them and no longer rectifies.

The fix is now made (note "Holding the band bank's off nodes at a level"): every such node returns through a hold resistor to a level line at 0.47 vdd while its switch is off. The unit nets are now named unit3_0 to unit34_2 and the middle of the footer stack foot34, in place of net1 to net10.

## Settling in the ring bench, on the bank as it was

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


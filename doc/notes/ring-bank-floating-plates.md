# The band bank's off plates float, and the ring's frequency follows them

## What was seen

With every block on transistors, the ring in the closed deck drifts after the deck starts from zero. At tt and ss it slows, and ss moves most. This keeps the ten-cycle check from holding lock at tt and ss (the ring left its lock by 3.6 ps at tt and 13.0 ps at ss over the check's last four held cycles, against 0.4 ps at ff) and the direct run from locking there (Loop bench: starting from the lock the transistors hold).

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

(DC sweep of one device in each corner's models at its temperature.) At ss a dip of 50 mV conducts only 2.7 times the off leakage, so the balance needs deeper and longer dips, and the plates settle lower than at tt. At ff the leakage is twenty times smaller than at tt, so a plate above ground barely moves at all, and a plate that starts below its level is pumped up by its dips alone.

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

In the ring bench's deck, which starts every ring node at a running level and the plates at 0 V, the same nodes settled over about 400 ns. Plate4 went from 0.18 to 0.25 V and rail34 from 0.13 to 0.19 V, and the frequency moved with them.

Runs that started the floating nodes at chosen levels through initial conditions did not hold those levels: at the first time point plate4 sat at 0.49 V against the 0.24 V asked. No run has therefore started with the bank already settled, and those runs are not used here.

## Runs at ss and ff

The same deck was run at ss and ff on e412e72, on the schematic, in corner folders that `signoff sim` wrote, with `whole_loop.deck` patched from a script in a scratch folder. Each corner ran at the fit's 4.0 GHz band, with the gm and the charge pump off, the reference running from 6 ns, and the usual start from zero with the start kick. vctrl and the filter's start offsets came from the loop bench's coarse start in the same deck (three 5 ns runs and the kick probes), so vtune stayed within 0.4 mV of its start. Each corner ran twice, with the switch devices and with the resistors of the tt run. The device runs carried a 0 V source at each bank switch's terminals to read its current, which changes nothing in the circuit.

| Corner | Band | Off switches | vctrl | Step | Length | CPU, devices | CPU, resistors |
|---|---|---|---|---|---|---|---|
| ss (0.665 V, 125 C) | 6 | band0, band3, band4 | 0.3064 V | 4 ps | 88 ns | 555 s | 433 s |
| ff (0.735 V, -40 C) | 22 | band0, band3 | 0.3313 V | 3 ps | 76 ns | 735 s | 582 s |

Finding vctrl and the start offsets took another 129 s at ss and 173 s at ff. At ff the 4 ps step stopped on a time step too small in the coarse runs, so every ff run used 3 ps.

Ring period, mean over 8 ns windows (the last ff window is 4 ns):

| Window | ss, devices | ss, resistors | ff, devices | ff, resistors |
|---|---|---|---|---|
| 0 to 8 ns | 250.176 ps | 225.603 ps | 250.040 ps | 246.497 ps |
| 8 to 16 ns | 250.192 ps | 225.576 ps | 250.030 ps | 246.553 ps |
| 16 to 24 ns | 250.423 ps | 225.604 ps | 250.023 ps | 246.543 ps |
| 24 to 32 ns | 250.568 ps | 225.630 ps | 250.017 ps | 246.550 ps |
| 32 to 40 ns | 250.670 ps | 225.606 ps | 250.012 ps | 246.549 ps |
| 40 to 48 ns | 250.705 ps | 225.615 ps | 250.010 ps | 246.541 ps |
| 48 to 56 ns | 250.741 ps | 225.636 ps | 250.008 ps | 246.554 ps |
| 56 to 64 ns | 250.769 ps | 225.611 ps | 250.006 ps | 246.543 ps |
| 64 to 72 ns | 250.790 ps | 225.611 ps | 250.005 ps | 246.553 ps |
| 72 to 80 ns | 250.796 ps | 225.641 ps | 250.007 ps (72 to 76 ns) | 246.553 ps (72 to 76 ns) |
| 80 to 88 ns | 250.797 ps | 225.610 ps | | |

With the devices, the ring at ss slowed by 0.62 ps (2480 ppm) and had settled by about 70 ns. At ff it sped up by 0.035 ps (140 ppm) over 70 ns and was still moving. With resistors neither corner has a trend (within 0.07 ps at ss and 0.02 ps at ff after the first window). At ss vtune rose by 0.37 mV over the run in both decks, which is worth about 220 ppm of the 2480.

Read as the check's held cycles would read it, the ring's edges at ss left the period of their first reference cycle by 11.0, 10.3 and 8.9 ps over the four reference cycles that start at 6, 10 and 14 ns, against 13.0 ps in the check. At ff the same reading gave -0.2 to -0.6 ps. The resistor runs give 0.4 to 1.2 ps here, from the reference's kicks alone.

Node levels, mean over whole ring cycles in each 8 ns window, in bank 0 (like the other five banks not kicked) and in bank 2 (ph2, kicked high, like bank 4). A segment rail is given for the group that its on units join to it. The time constant is a fit of one exponential to the windows after 8 ns.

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
| ff, bank 0, plate3 | 0.328 V | 0.328 V | 0.327 V | 0.327 V | 0.327 V | 0.327 V | about 2 us |
| ff, bank 0, rail34 | 0.306 V | 0.306 V | 0.306 V | 0.305 V | 0.305 V | 0.304 V | about 2 us |
| ff, bank 0, plate0, net1, net4 | 0.27 to 0.30 V | | | | | no change beyond 1 mV | 0.3 to 2 us |
| ff, bank 2, plate3 | 0.116 V | 0.144 V | 0.162 V | 0.171 V | 0.180 V | 0.182 V | see below |
| ff, bank 2, rail34 | 0.149 V | 0.177 V | 0.194 V | 0.203 V | 0.212 V | 0.214 V | see below |

At ss every node of bank 0 fell from where the start left it to a level 40 to 60 mV lower, and every node of bank 2 rose to the level its counterpart in bank 0 reached. The segment rails took 11 to 18 ns. Plate0 and the unit nets net1, net4 and net7, which hang behind switches of 1 to 3 fins on a rail that floats itself, took 34 to 70 ns in the banks not kicked. In the last window the plates and rails of every bank swung from about -0.05 to 0.51 V. Plate4 of bank 0 spent 34 % of each cycle below ground there, against 3 % in the first 8 ns. The resistor run held every floating node where the start left it (0.17 to 0.29 V in bank 0, -0.22 to -0.37 V in bank 2), because 1 Tohm on some fF holds a charge for milliseconds.

At ff the nodes of bank 0 stayed within 2 mV of where the start left them (0.29 to 0.33 V on the rails and plate0), drifting down by 0.006 to 0.027 mV/ns. Their plates dip to 0 V at most, so only the off leakage moves them, and a one-exponential fit gives 0.3 to 2 us. The nodes of bank 2 started 0.16 to 0.21 V below them and rose by about 65 mV. At 72 ns their plates still dipped to -0.09 to -0.10 V and spent 38 to 40 % of each cycle below ground, and they were still rising by 0.4 mV/ns, 0.09 to 0.15 V short of bank 0. Their rise is not one exponential: a fit from 8 ns gives 32 ns and one from 28 ns gives 47 ns, because the charge pumped in on the dips falls off exponentially as the dips shrink. The level they tend to is where the other banks already sit, and from the rate seen that takes hundreds of nanoseconds at least and more as the rise slows.

The switch currents fit these rates, though their window means are good only to about 10 nA, because the displacement currents through the junctions are large. At ss the band4 footer of bank 0 (135 fins) passed 170 nA net out of plate4 in the first 8 ns and nothing beyond that error from 48 ns on. At 1.66 nA a fin its leakage alone would move the roughly 70 fF on plate4 by about 3 mV/ns, against 2.3 mV/ns seen in the first 8 ns. At ff the footer of rail34 in bank 2 (126 fins) passed 6 to 7 nA into the rail at the end, which is the size that the 0.4 mV/ns on its roughly 25 fF needs and below what the method resolves.

## Cause

At every corner the drift is the bank's floating nodes settling, through their own switch devices, from the level at which the start leaves them to the level at which leakage and conduction on the dips balance. With the switches replaced by linear resistors the drift is gone at all three corners. What differs between corners is how far the nodes have to go and how fast they get there.

The ring is slower when more of the plates' swing lies below ground. At ss plate4 of bank 0 went from 3 to 34 % of each cycle below ground while the ring slowed, and at ff the plates and rail of bank 2 went from about 44 % to about 39 % while it sped up. We read this as the off switch conducting on the dip, so that the capacitor behind it loads the node for that part of the cycle. A lower level also lowers the reverse bias on the switch junctions and adds to their capacitance, and these runs do not separate the two. At ss a fifth of the slowing came after 36 ns, when the segment rails had made about 85 % of their move and the unit nets only about half of theirs, so the small nodes carry part of the drift.

At tt the balance lies near 0.28 V, close to where the start leaves six of the eight banks. Mainly the banks of ph2 and ph4 move, whose plates the start kick leaves low, and they take about 155 ns.

At ss the leakage is about 19 times that at tt, so the nodes do settle fast. The review's reading that fast leakage ends the drift before the check's held cycles misses two things. First, the balance lies 40 to 60 mV below the start level, because at 125 C a dip conducts only 2.7 times the off leakage, so the plates must spend a third of each cycle below ground to hold their charge. All eight banks therefore move, and the six banks not kicked move towards more conduction on the dips, which slows the ring by 2480 ppm in all. Second, the move takes 11 to 18 ns on the segment rails and 34 to 70 ns on plate0 and the unit nets behind small switches on floating rails, so it spans 8 to 70 ns after the start, which is exactly where the check holds its lock. This gave about 11 ps over four reference cycles with the gm off, against the check's 13.0 ps.

At ff the leakage is about 20 times smaller than at tt, and a dip conducts 7.4 times the leakage. The six banks not kicked start near their balance and stay there, drifting on leakage alone with time constants of microseconds. The banks of ph2 and ph4, started 0.16 to 0.21 V low, are pumped up by their dips. They rose about 65 mV in 76 ns and were still 0.09 to 0.15 V short, slowing as they went. The ring moves only 140 ppm over the run, faster as the dips shrink, because only two banks move. That is why the check held its lock at ff. The settling itself is slow, lasting hundreds of nanoseconds to microseconds, so it reaches into windows that are longer than the check.

## What it touches

- The ring bench reads each band a few periods after its start, with the plates at 0 V. In the tt run above, the 4.0 GHz band ran 1300 ppm faster 100 ns later and ended 820 ppm faster. The tuning fit's errors (about 0.6 %) are larger than this, but the closed deck and the check see the drift while they run.
- In the closed deck the start kick leaves the banks of ph2 and ph4 at other levels than the rest. At tt and ff these two banks carry the drift. At ss every bank moves.
- In the product, a switch that opens during band search leaves its plate at 0 V, as the kicked banks' plates start here. At ss it would settle within about 70 ns. At tt it would take hundreds of nanoseconds, and at ff microseconds, which is inside the count windows (256 ns and more) and the relock and Kvco windows. This is read from the runs above, and no band change was run.

## Fix, not made yet

The bank must be fitted again once the fix is in, and the band plan, the ring bench and every row after it rerun. This belongs with the ring's revision against the revised ring row of the plan, together with the headroom at ss and ff. Until then, the check's ratio at tt and ss and the direct runs at tt and ss stay open.

The fix must give every node behind an off switch (plate0 to plate4, rail34, net1 to net9 and net10) a DC path of its own that holds it near 0.3 V while its switch is off, and the node must settle there within 20 ns at every corner. The path's impedance at 4 GHz must stay far above the unit's reactance, so that an off unit still leaves the ring node alone, and holding the node at 0.3 V keeps its swing above ground so that the off switch never conducts on a dip.

# Quadrature under mismatch misses 4 degrees

The quad bench runs the transistor ring at 4.5 GHz with the clock buffer, the clock-tree loads and every load that the loop puts on the ring nodes (sampler, divider, slip detector and ringload). Each of its 523 transistors draws its own threshold offset from N(0, 15 mV) with a fixed seed, each draw is brought back to 4.5 GHz by one secant step on vctrl, and the four clock spacings are averaged over three periods after four periods of settling. The worst deviation from 90 degrees is 4.4 to 4.8 degrees at the three corners, over the 4 degree limit. The row stays pending. It is not out of reach: the third attempt below shows what meets it.

## Attempt 1: equal loads on all eight ring nodes

The ring bench used to load ph0 and ph4 with 3 fF and ph2 and ph6 with 1 fF, and gave a nominal error of 1.39 degrees at tt and 4.0 GHz. The ringload cell now gives every node the same gate and wire load as the loop's. Without mismatch the quad bench then gives 0.24, 0.42 and 0.10 degrees at tt, ss and ff (4.5 GHz), and the ring bench 0.27 degrees at tt and 4.0 GHz. With mismatch, 24 draws gave:

| Corner | Worst error | Sigma a spacing | Mean error | Band, vctrl | Source |
|---|---|---|---|---|---|
| tt | 4.80 deg | 1.67 deg | 1.36 deg | 4, 0.412 V | schematic, quad bench, 24 draws |
| ss | 4.37 deg | 1.56 deg | 1.29 deg | 0, 0.296 V | schematic, quad bench, 24 draws |
| ff | 4.35 deg | 1.56 deg | 1.23 deg | 13, 0.410 V | schematic, quad bench, 24 draws |

Equal loads remove the nominal part, but the spread is mismatch.

## Attempt 2: where the spread comes from

We repeated the tt draws with the offsets on one part at a time, everything else nominal, with the same seeds.

| Offsets on | Draws | Sigma a spacing | Worst |
|---|---|---|---|
| ring only | 10 | 1.37 deg | 2.55 deg |
| ring forward inverters only | 12 | 1.44 deg | 3.68 deg |
| clock buffer only | 16 | 0.62 deg | 1.31 deg |
| all but ringload | 14 | within 0.05 deg of every full draw | |

The ring's forward inverters set the figure, as the earlier note on the ring's own devices found (Quadrature spread from the ring's own devices). They are four instances of 18 p and 14 n fins at 42 nm an output. The clock buffer meets its 0.8 degree budget, and ringload's single-instance dummies add nothing that shows.

## Attempt 3: the split that would meet it

In this mismatch model an instance draws 15 mV whatever its size, so splitting a device into k instances divides its offset's effect by the square root of k. We ran the same 24 tt draws with every ring offset halved (four times the instances) and the clock buffer's divided by the square root of 2 (twice the instances). That gave 0.89 degrees sigma a spacing and a worst error of 2.65 degrees, inside the limit with margin.

The split itself is not built. The ring is still a grid of devices joined by labels, so it must first be redrawn as a wired schematic and checked against its netlist, and only then split. Since the forward inverters carry nearly all of the ring's part, splitting only them about four times should do. For example, each output's 72 p fins can become 24 instances of 3 fins and its 56 n fins 14 instances of 4 fins, which keeps every size and the ring's power and adds 240 transistors. That split was not simulated, and it would make the quad bench take about half as much CPU again as its present 5 to 7 minutes a corner.

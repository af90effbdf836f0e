# Quadrature under mismatch missed 4 degrees until the ring was split

The quad bench runs the transistor ring at 4.5 GHz with the clock buffer, the clock-tree loads and every load that the loop puts on the ring nodes (sampler, divider, slip detector and ringload). Each transistor draws its own threshold offset from N(0, 15 mV) with a fixed seed, each draw is brought back to 4.5 GHz by one secant step on vctrl, and the four clock spacings are averaged over three periods after four periods of settling. With the ring as first built the worst deviation from 90 degrees was 4.3 to 4.8 degrees at the three corners, over the 4 degree limit. Splitting the ring's forward inverters (attempt 4) brought it to 3.0 to 3.6 degrees, inside the limit at every corner.

## Attempt 1: equal loads on all eight ring nodes

The ring bench used to load ph0 and ph4 with 3 fF and ph2 and ph6 with 1 fF, and gave a nominal error of 1.39 degrees at tt and 4.0 GHz. The ringload cell now gives every node the same gate and wire load as the loop's. Without mismatch the quad bench then gives 0.24, 0.42 and 0.10 degrees at tt, ss and ff (4.5 GHz), and the ring bench 0.27 degrees at tt and 4.0 GHz. With mismatch, 24 draws gave:

| Corner | Worst error | Sigma a spacing | Mean error | Band, vctrl | Source |
|---|---|---|---|---|---|
| tt | 4.80 deg | 1.67 deg | 1.36 deg | 4, 0.412 V | schematic, first quad bench (24 draws, five periods of settling and five of window) |
| ss | 4.37 deg | 1.56 deg | 1.29 deg | 0, 0.296 V | schematic, first quad bench (24 draws, five periods of settling and five of window) |
| ff | 4.35 deg | 1.56 deg | 1.23 deg | 13, 0.410 V | schematic, first quad bench (24 draws, five periods of settling and five of window) |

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

## Attempt 4: the forward inverters split

The ring was first redrawn as a wired schematic, with a netlist identical to the one before. Then each forward output's 72 p fins became 12 instances of 6 fins and its 56 n fins 14 instances of 4 fins, in place of four instances of 18 and 14. Sizes and power are unchanged, and the ring bench at tt gives the same figures to five digits (1.516 to 6.662 GHz, 153.8 % overlap, 1.787 mW at 4.0 GHz). The ring grows from 148 to 292 transistors, and the quad bench deck from 523 to 667.

| Corner | Worst error | Sigma a spacing | Mean error | Nominal error | Source |
|---|---|---|---|---|---|
| tt, as first built | 4.75 deg | 1.69 deg | 1.38 deg | 0.40 deg | schematic, quad bench, 20 draws |
| ss, as first built | 4.32 deg | 1.60 deg | 1.33 deg | 0.49 deg | schematic, quad bench, 20 draws |
| ff, as first built | 4.28 deg | 1.56 deg | 1.24 deg | 0.19 deg | schematic, quad bench, 20 draws |
| tt, split | 3.56 deg | 1.35 deg | 1.12 deg | 0.40 deg | schematic, quad bench, 20 draws |
| ss, split | 3.29 deg | 1.44 deg | 1.17 deg | 0.49 deg | schematic, quad bench, 20 draws |
| ff, split | 3.05 deg | 1.20 deg | 1.00 deg | 0.19 deg | schematic, quad bench, 20 draws |

The split removes less than attempt 3 promised, because it leaves the cross inverters, the clock buffer and the loads as they were, and a p and n split of 3 and 3.5 times is short of four. Splitting the forward pmos further (24 instances of 3 fins) or the clock buffer's first stages is the next step if the margin must grow.

The split costs CPU. The quad bench took 6.3, 6.7 and 9.0 CPU-minutes at tt, ss and ff, against 4.8, 5.3 and 6.6 before it. At ff, collapsed time steps (calibration, band sweep and a few draws) are run again at 0.6 of the step, which is where the extra two minutes go. A frequency run at 35 steps a period in place of 50 was tried to save time and stalled in almost every draw at ff (11.6 minutes), so it was dropped.

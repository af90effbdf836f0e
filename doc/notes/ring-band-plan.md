# Ring band plan: a segmented bank

The ring's five band bits now drive a segmented ladder on every node instead of a binary bank. band3 and band4 pick one of four segments (codes 0 to 7, 8 to 15, 16 to 23 and 24 to 31), and band0 to band2 add up to seven units whose size grows with the segment. Equal units gave band steps of 7 to 8 % at the fast end, where ss sits, and 2 to 3 % at the slow end, where ff sits. With the ladder they are 2 to 7 % wherever 3.0 to 4.5 GHz lies at any corner, which is near what 31 steps allow: the range asks for roughly 4 to 1 in node capacitance, so even a perfect geometric bank would step 4.5 %.

No decoder is needed. Each group of capacitors returns to vss through its own rail, and each rail has a footer switched by the segment bits. A unit of group 34, for example, reaches vss only through its band_i switch and then band3 and band4 in series. When a rail's footer is off the rail floats, and the node then sees only the rail's junctions and wire load in series with its capacitors.

## Bank

Values per node, in fF, all written {C*cscale}. The unit of bit i is 2^i times the group's unit.

| Group | Closed by | Segment cap | Unit | Footer fins |
|---|---|---|---|---|
| 0 | band_i to vss | none | 1.72 | none |
| 3 | band_i, then band3 | 9.7 | 1.09 | 39 |
| 4 | band_i, then band4 | 39.5 | 3.03 | 135 |
| 34 | band_i, then band3 and band4 in series | 26.9 | 0.18 | 126 each |

A band's bank capacitance is then the sum of the segment caps of its closed rails plus the code of band0 to band2 times the sum of their units. For example band 19 (band4, band1 and band0) adds 39.5 + 3 x (1.72 + 3.03) = 53.75 fF. The 6 fF fixed capacitor is gone, because the off-state load of the rails now sets the top band.

Every switch is nmos_lvt at 21 nm. One fin has about 5.6 kohm at tt (7.5 to 8.3 kohm at ss and 125 C, 4.0 to 4.3 at ff and -40 C, from an operating point with 10 and 100 mV across it), so a switch gets one fin for each 0.9 fF it closes, which holds Ron x C to 5 ps at tt and about 9 ps at ss. On a rail the 5 ps is shared: half for the unit switch and half for the footer, and the two footers of group 34 share their half. The binary bank before was sized at 1.5 fF a fin, 8 ps at tt and about 14 ps at ss. Every plate, rail and footer midpoint carries a wire load of {0.15f*wscale}, and all eight nodes carry the same bank.

The forward and cross-coupled devices are at 32 nm. At 42 nm the first ladder (candidate A below) reached only 4.97 GHz at the top at ss with every wire load doubled, and the capacitive model fitted to it met both ends of the range only with steps of 8 to 9 % at ss, because the devices' own capacitance at 42 nm takes too much of the node. At 32 nm the range is met with 7 % to spare at the top and 5 % at the bottom. The header (450 fins) and floor device (90 fins) stay at 42 nm and their sizes are unchanged. At 32 nm each band tunes 16 to 24 % over vctrl 0.15 to 0.45 V and 4.5 to 7 % over vlo to vhi.

## Ring figures

Ring bench on the schematic of commit a762b58. For these runs and the loop-gain runs below, the ring's forward and cross devices were each drawn as one device with m = k, which BSIM-CMG simulates exactly as the split instances. The committed schematic keeps the split instances, and its bank netlists identically. The committed schematic itself, split instances and all, gave the same figures to the last printed digit at ss with wscale 2 (0.83294 and 5.5883 GHz, 72 %) and at ff (2.4649 and 10.417 GHz, 226 %), at 529 and 638 s of CPU against 287 and 368 s.

| Corner | Lowest band bottom | Top band top | Least overlap | Band at 4.0 GHz, Kvco | Ring power at 4.0 GHz | CPU |
|---|---|---|---|---|---|---|
| tt | 1.410 GHz | 8.118 GHz | 210 % | 13, -2.58 GHz/V | 1.258 mW | 341 s |
| ss | 0.834 GHz | 6.014 GHz | 82 % | 6, -2.43 GHz/V | 0.828 mW | 298 s |
| ss, wscale 2 | 0.833 GHz | 5.588 GHz | 72 % | 5, -2.44 GHz/V | 0.825 mW | 287 s |
| ff | 2.465 GHz | 10.42 GHz | 226 % | 22, -3.06 GHz/V | 2.018 mW | 368 s |
| ff, wscale 2 | 2.460 GHz | 9.876 GHz | 250 % | 22, -2.29 GHz/V | 2.086 mW | 356 s |

Commands: `signoff sim signoff/tether.toml ring --corner CORNER` with `--at wscale=2` where listed. The range asks for 5.2 GHz or more at the top at ss with wscale 2 and 2.6 GHz or less at the bottom at ff.

Steps between neighbouring bands at vmid (0.286, 0.299 and 0.313 V at ss, tt and ff, as the loop-gain runs printed them) where 3.0 to 4.5 GHz lies, from the same runs. Over vlo to vhi a band there tunes 5.0 to 5.6 % at ss, 6.4 to 6.9 % at tt and 6.8 to 7.2 % at ff.

| Corner | Bands | Steps |
|---|---|---|
| ss, wscale 2 | 3 to 10 (4.50 to 3.08 GHz) | 6.1, 4.7, 5.9, 5.0, 4.7, 6.2, 6.5 % |
| tt | 11 to 18 (4.45 to 3.04 GHz) | 5.8, 4.8, 4.8, 4.3, 6.9, 6.4, 6.2 % |
| ff | 20 to 30 (4.39 to 2.93 GHz) | 4.5, 3.7, 4.9, 2.2, 4.5, 4.8, 4.2, 4.9, 3.8, 4.0 % |

The steps are largest at the start of each segment, where the unit is largest against the node, and at the segment edges, whose size follows the rails' junctions and so differs by corner. Between bands 15 and 16 the step is 1.5 % at ff and 6.9 % at tt.

## Lock points

Loop-gain bench (`signoff sim signoff/tether.toml loopgain --corner CORNER`), model loop on ring points measured on the schematic at every lock.

| Corner | vlo to vhi | Locks | Least bandwidth | Greatest bandwidth | Peaking | Run | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.249 to 0.349 V | 0.257 to 0.327 V, all inside | 6.38 MHz (N = 15, band 15, code 3) | 12.83 MHz (N = 15, band 14, code 3) | 1.01 dB (N = 15, band 15) | a762b58 | 253 s |
| ss | 0.238 to 0.333 V | 0.240 to 0.323 V, all inside | 7.83 MHz (N = 14, band 9, code 4) | 18.30 MHz (N = 15, band 7, code 4) | 0.79 dB (N = 15, band 7) | a762b58 | 263 s |
| ff | 0.261 to 0.366 V | 0.269 to 0.355 V, all inside | 4.37 MHz (N = 13, band 28, code 3) | 12.58 MHz (N = 18, band 19, code 3) | 1.89 dB (N = 13, band 28) | a762b58 | 278 s |

## Candidates

Every candidate ran on the ring bench at ss with wscale 2 and at ff with wscale 1, the two ends of the range. A, L, M and B ran on the working tree before a762b58, with the ring's forward and cross devices drawn with m = k. The bank columns give segment caps (band3, band4, both) and units (groups 0, 3, 4, 34) in fF.

| Run | Lengths (forward, cross) | Bank | Switches | ss, wscale 2 | ff | Outcome |
|---|---|---|---|---|---|---|
| A | 42, 42 nm | 14.8, 34.0, 16.1; 1.82, 0.47, 1.85, 1.73 | 1.5 fF a fin | 0.839 to 4.969 GHz, overlap 25 % | 2.465 to 9.168 GHz | top short at ss, 15.7 % step at band 8 (ss), frequency rises from band 15 to 16 at ff (see the note Band steps broken at the segment edges by the rails' junctions) |
| L | 42, 21 nm | as A | as A | 0.782 to 5.003 GHz, overlap 27 % | 2.394 to 9.717 GHz | stronger cross devices slow the ring, top still short |
| M | 32, 32 nm | as A | as A | 0.926 to 5.950 GHz, overlap 28 % | 2.713 to 11.09 GHz | top met, bottom at ff missed; gave the 32 nm model |
| B | 32, 32 nm | 9.7, 37.7, 26.9; 1.72, 1.09, 3.03, 0.18 | 0.9 fF a fin | 0.844 to 5.597 GHz, overlap 129 % | 2.495 to 10.43 GHz | frequency rises by 0.7 % from band 15 to 16 at ff |
| C | 32, 32 nm | B with 39.5 for band4 | as B | 0.833 to 5.588 GHz, overlap 72 % | 2.465 to 10.42 GHz | chosen (a762b58) |

Five candidates were tried and four failed. None has the 6 fF fixed capacitor. A, M and B also ran at tt (1.420 to 7.230, 1.561 to 8.705 and 1.428 to 8.131 GHz), and B ran the loop-gain bench at ss (8.36 to 18.52 MHz, 0.82 dB, locks 0.243 to 0.324 V inside 0.238 to 0.333 V, 269 s). The ring runs took 252 to 368 s of CPU each.

The bank values came from a capacitive model of the ladder (the note Band steps broken at the segment edges by the rails' junctions) fitted per corner to runs A and M, and optimised for the largest step against each band's tuning over vlo to vhi within 2.9 to 4.65 GHz at every corner, with the range ends as constraints. The fit and the optimiser were run outside the project and are not kept. On C the model's figures were within about 3 % of the bench's at the range ends.

## What is still short

- At ff the least bandwidth is 4.37 MHz and the peaking 1.89 dB (N = 13, band 28, lock 0.269 V), inside the limits but outside the aim of 4.6 MHz and 1.7 dB. Low in the window the ff curve is flat (-1.2 GHz/V against a chord of -2.1), so a lock inside vlo to vhi is not enough there. At ss the greatest bandwidth, 18.30 MHz, is above the aim of 17 MHz.
- At ss the steps inside 3.0 to 4.5 GHz (up to 6.5 %) are still larger than a band's tuning over vlo to vhi (5.0 to 5.6 %), and at tt the step into band 16 (6.9 %) is larger than 6.4 %. Every lock fell inside the window in these runs, but the lowest at ss sits 2 mV above vlo, so the margin is thin.
- The tuning fit of the model bench writes the band code as a cubic in the band. A segmented bank has kinks at bands 8, 16 and 24, so that fit may miss its 3 % tolerance; the model and loop benches have not been run on this ring.
- The quad, spur, standby, model and loop benches have not been run on this ring, so the model bench's own bandwidth and peaking rows have no new figure. The loop-gain bench has not been run with wscale 2, and the ring bench not at tt with wscale 2.
- A ring of 32 nm forward devices has more 1/f noise than one of 42 nm. The jitter estimate has not been rerun.

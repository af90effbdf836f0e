# Bandwidth and peaking at every N on measured slopes

The loop rows are now judged at every N from 12 to 18, in each band that band search can keep, and at the gm codes of both ends of the Kvco count. For each such band the ring runs on the schematic at vlo, vmid and vhi, and at fine points within 20 mV either side of each lock. The lock vctrl and the local slope come from those points, and the chord and the count come from vlo and vhi in the same band, as the logic counts them. The loop-gain bench (`signoff sim signoff/tether.toml loopgain`) runs only this, and the model bench runs the same code with its tuning fit in place of the band map.

## What the measured slopes changed

The model bench at ss on 05fc812 fitted its eight bands at 0.15, 0.30 and 0.45 V as before. Read over every N, that three-point fit gives the figures on the left. The loop-gain bench at ss on 76facb4 measured the ones on the right (schematic ring points, model loop). Both runs had vmid = 0.285 V, vlo = 0.238 V and vhi = 0.333 V.

| N | Fit: band, lock, slope | Fit: count, code, bandwidth | Measured: band, lock, local slope | Measured: chord, count | Measured: codes, bandwidth |
|---|---|---|---|---|---|
| 12 | 6, 0.242 V, -1.21 GHz/V | 13.58, 4, 9.52 MHz | 6, 0.242 V, -1.19 GHz/V | -1.57 GHz/V, 12.71 | 4, 9.41 MHz |
| 13 | 5, 0.197 V, -0.70 GHz/V | 13.24, 4, 4.35 MHz | 5, 0.208 V, -0.97 GHz/V | -1.56 GHz/V, 11.68 | 4 to 5, 6.43 to 8.48 MHz |
| 13 |  |  | 4, 0.345 V, -2.38 GHz/V | -1.74 GHz/V, 13.00 | 4, 19.57 MHz |
| 14 | 3, 0.337 V, -2.57 GHz/V | 13.75, 4, 19.58 MHz | 4, 0.183 V, -0.87 GHz/V | -1.74 GHz/V, 12.07 | 4 to 5, 5.09 to 6.63 MHz |
| 14 |  |  | 3, 0.354 V, -2.85 GHz/V | -1.68 GHz/V, 11.68 | 4 to 5, 21.51 to 25.52 MHz |
| 15 | 3, 0.187 V, -0.63 GHz/V | 12.84, 4, 3.34 MHz | 3, 0.212 V, -1.04 GHz/V | -1.68 GHz/V, 10.90 | 4 to 5, 5.88 to 7.72 MHz |
| 15 |  |  | 2, 0.360 V, -2.94 GHz/V | -1.86 GHz/V, 12.03 | 4 to 5, 20.87 to 24.85 MHz |
| 16 | 2, 0.230 V, -1.34 GHz/V | 12.75, 4, 7.48 MHz | 2, 0.233 V, -1.09 GHz/V | -1.86 GHz/V, 11.28 | 4 to 5, 5.87 to 7.69 MHz |
| 17 | 1, 0.274 V, -2.09 GHz/V | 12.72, 4, 12.48 MHz | 1, 0.274 V, -1.81 GHz/V | -1.71 GHz/V, 9.78 | 5 to 6, 13.70 to 16.44 MHz |
| 18 | 0, 0.320 V, -2.85 GHz/V | 12.73, 4, 16.94 MHz | 0, 0.311 V, -2.14 GHz/V | -1.82 GHz/V, 9.84 | 5 to 6, 15.78 to 18.64 MHz |

The fit misses the slope most in the flat lower part of a band, where it put the lock of N = 15 at 0.187 V and -0.63 GHz/V against 0.212 V and -1.04 GHz/V measured, and the bandwidth there from 3.34 to 5.88 MHz. Its counts were also 7 to 30 % high, because its frequencies at vlo and vhi fall further between them than the ring's do, so it set code 4 at every N where the logic sets 4 to 6. The 3.34 MHz under the limit was the fit's, not the loop's.

## Bandwidth and peaking missed at ss

| Corner | Least bandwidth | Greatest bandwidth | Peaking | Run |
|---|---|---|---|---|
| ss | 5.09 MHz (N = 14, band 4, code 4) | 25.52 MHz (N = 14, band 3, code 5) | 2.57 dB (N = 14, band 3, code 5) | loop-gain bench on 76facb4 |
| tt | 5.43 MHz (N = 13, band 13, code 3) | 11.75 MHz (N = 13, band 12, code 3) | 1.12 dB (N = 13, band 13, code 3) | loop-gain bench on 76facb4 |
| ff | 5.59 MHz (N = 17, band 18, code 3) | 10.89 MHz (N = 16, band 19, code 3) | 1.56 dB (N = 17, band 18, code 3) | loop-gain bench on 76facb4 |

At ss the bands near 4 GHz are 7 to 8 % apart at vmid (4.55, 4.23, 3.92, 3.65, 3.37, 3.15 and 2.94 GHz for bands 0 to 6). Band search keeps the band nearest at vmid, or its neighbour when the counts, each read one edge short or long, cannot tell them apart. The lock then falls up to about 0.1 V from vmid, beyond vlo or vhi. At N = 13, 14 and 15 it lands at 0.345 to 0.360 V in the faster band, where the ring's slope is -2.4 to -2.9 GHz/V against a chord of -1.7 to -1.9 GHz/V that set the code, and in the slower band at 0.18 to 0.21 V, where it is -0.9 to -1.0 GHz/V. One count cannot serve both, and with the count read one period short the code rises from 4 to 5 and the bandwidth reaches 25.5 MHz and 2.6 dB of peaking. N = 18 in band 0 reaches 18.6 MHz at code 6 with the band nearest at vmid alone.

At tt and ff no N comes within 15 % of a limit. At ss the check stays as it is, and two changes to the design would help. Neither is made here.

- Take the Kvco count on the side of vmid where the loop will lock. The search's last count of the kept band tells whether it runs fast or slow at vmid. A fast band locks above vmid, so the logic would count at vmid and vhi, and a slow band at vlo and vmid. The count then spans half the voltage, so KVCO_WINDOW would double to 512 cycles to keep the count's resolution, and the rule stays GM_TARGET / D. On the points of the ss run above, with the bench's emulation of that rule, the greatest bandwidth falls to 21.5 MHz and the peaking to 1.4 dB, so at ss it is not enough alone. The bench would follow by taking the count at the two levels on the side that the kept band's vmid frequency gives, over the logic's window.
- Keep the lock near vmid by the band plan at the fast end. A lock within vlo to vhi at ss needs bands about 3 % apart near 3.0 to 4.5 GHz, where the bank's equal steps in period give 7 to 8 %. Smaller band capacitors for the lowest codes, or a sixth band bit, would do it.

## Three design changes

Both changes proposed above were made, and a third followed from the second. The table gives the loop-gain bench's figures after each (schematic ring points and Kpd at every lock, model loop). The limits are 4 to 20 MHz and 2 dB, and we aim to stay 15 % inside them, at 4.6 to 17 MHz and 1.7 dB.

| Attempt | Run | tt | ss | ff |
|---|---|---|---|---|
| none (the measurement above) | ddc41bc, sign-off run | 5.44 to 11.75 MHz, 1.12 dB | 5.09 to 25.47 MHz, 2.56 dB | 5.61 to 10.89 MHz, 1.56 dB |
| 1. segmented band bank, forward and cross devices at 32 nm | a762b58 (band-plan branch) | 6.38 to 12.83 MHz, 1.01 dB | 7.83 to 18.30 MHz, 0.79 dB | 4.37 to 12.58 MHz, 1.89 dB |
| 2. and the Kvco count on the lock's side of vmid | a5c706b | 4.87 to 15.44 MHz, 1.21 dB | 7.73 to 16.42 MHz, 0.69 dB | 4.40 to 11.06 MHz, 1.88 dB |
| 3. and the whole span for a band read on target | a31bd58 (ff on 4a850bd, before its merge) | 6.39 to 15.44 MHz, 1.00 dB | 10.35 to 16.42 MHz, 0.59 dB | 4.71 to 11.06 MHz, 1.78 dB |

1. The ring's bank became a segmented ladder whose steps are close to equal in frequency ratio, and its forward and cross devices went to 32 nm for the range (note "Ring band plan: a segmented bank"). At ss the steps near 4 GHz fell from 7 to 8 % to 4.7 to 6.5 %, and every lock at every corner now lies inside vlo to vhi. The ss peak at N = 14 was gone, but N = 15 at ss reached 18.3 MHz, and at ff a lock 8 mV above vlo, where the ff curve is flat, gave 4.37 MHz and 1.89 dB.
2. The Kvco count moved to the side of vmid where the band locks, over 512 cycles (note "Kvco counted on the side of the lock"). Emulated on the points of attempt 1 it gave 5.68 to 11.54 MHz and 1.55 dB at ff. Measured, a band that the search reads within one count of its target can be counted on either side, and read fast a band that locks 13 mV below vmid took the steep chord above vmid, gm code 2, 4.40 MHz and 1.88 dB at ff (N = 14, band 26).
3. A band whose search count reads exactly the target is now counted over the whole span in two windows of 256 cycles. Such a band locks within about 20 mV of vmid, where neither half of the span fits its slope. The least bandwidth is now 4.71 MHz at ff (N = 13, band 28, a slow band locking 8 mV above vlo, counted over vlo to vmid at code 4), and the greatest peaking 1.78 dB at the same lock.

The sign-off runs of .ci/run on c8167c7 and 7498720 gave the same figures as attempt 3 at every corner. Every row is met at every corner. The peaking at ff, 1.78 dB, stays within 15 % of its limit. It comes from the ff tuning curve, which flattens towards vlo (-1.18 GHz/V at the N = 13 lock against -1.46 GHz/V over vlo to vmid), and from the count's error, which can round the code down to 4 there. The fourth change, two sections below, bends the count to the slope at the lock.

## Peaking missed at ff on the held band bank

With the band bank's off nodes held at a level, the ff tuning curves bend more within a band (a local slope of -1.1 to -3.3 GHz/V), and the loop-gain bench at ff on 4a85432 gave 2.03 dB of peaking, over the specification's 2 dB, with a least bandwidth of 4.07 MHz. Both come from one lock, at N = 15 in band 25 at gm code 4.

At N = 15 the target is 3.75 GHz. At vmid (0.313 V) band 24 runs 3.812 GHz, 1.7 % fast, and band 25 runs 3.647 GHz, 2.7 % slow. Over the search's 64 cycles they count 65.07 and 62.25 edges, so band 24 can read 66 and band 25 then reads 63, one count nearer, and the search keeps band 25. That band still runs slow at vlo (3.734 GHz at 0.261 V), so it locks 15 mV below vlo, at 0.246 V, where the ff curve is flattest. The logic counts it over vlo to vmid, where the chord is -1.66 GHz/V and the count 11.93, and 51 / 11.93 sets code 4 (codes 4 to 5 with the count's error). The local slope is only -1.10 GHz/V, two thirds of the chord. The loop gain, Kpd times |Kvco|, is then 0.621 uA/rad x 1.10 GHz/V = 0.68 uA/rad GHz/V. At ff, where R1 and C1 are both 20 % low, the loop is underdamped at that gain, and the linear model gives 4.07 MHz and 2.03 dB. At ff the loop needs at least 0.70 uA/rad GHz/V for 2 dB and 0.88 for 1.7 dB.

Every slow band at ff locks in the flatter part of its counted span or below it, and each takes a code for a slope that it does not have. The local slope over the counted chord follows where the lock lies in the span:

| N | Band | Counted span | Lock | Position in the span (0 at the lower level) | Local slope / chord |
|---|---|---|---|---|---|
| 15 | 25 | vlo to vmid | 0.246 V | -0.29 | 0.66 |
| 16 | 23 | vlo to vmid | 0.262 V | 0.02 | 0.78 |
| 13 | 28 | vlo to vmid | 0.271 V | 0.19 | 0.83 |
| 12 | 30 | vlo to vmid | 0.278 V | 0.33 | 0.90 |
| 18 | 20 | vlo to vmid | 0.287 V | 0.50 | 0.99 |
| 15 | 24 | vmid to vhi | 0.336 V | 0.43 | 0.96 |
| 12 | 29 | vmid to vhi | 0.342 V | 0.55 | 1.03 |
| 13 | 27 | vmid to vhi | 0.348 V | 0.66 | 1.09 |

The ratio grows by about 0.45 across a half span at ff and is close to 1 in the middle of the span, so the chord is the slope at the middle of the span and the curve is close to a parabola there. The same trend shows at tt (0.89 for N = 16 in band 14, a quarter into its span) and at ss (0.84 for N = 16 in band 7, at vlo).

## A fourth change: the gm code bent to the lock

The logic already knows where the lock lies in the counted span. The first Kvco window counts the ring at the lower level, and its excess over the target (twice the window in half periods, 1024 or 512) is X, which is 0 for a lock at the lower level and E, the whole count, for a lock at the upper one. The code now reads the slope at the lock from the chord bent by KVCO_BEND / 4 of itself across a half span (KVCO_BEND = 2, so half the chord), and twice that across the whole span. In half periods that slope is E + b (X - E / 2), with b = 0.5 for a half span and 1 for the whole span. S is eight times it, and code k is chosen when (2k - 1) S <= 32 GM_TARGET, which is 2 GM_TARGET over the slope rounded half up, clamped to 1 to 7 as before. A lock in the middle of its span keeps its code, a lock near the lower level takes a higher code and one near the upper level a lower one. A lock so far out on the flat end that S is not positive gets code 7. The KVCO register still reads E. The bend adds no count, and the sequence and its timing are unchanged.

For band 25 at N = 15, E = 23.9 half periods and X = -4.3, so the slope reads 23.9 + 0.5 x (-4.3 - 11.9) = 15.8, D bends from 11.93 to 7.88 and the code from 4 to 6 (6 to 7 with the count's error). The local slope gives 11.93 x 0.66 = 7.92. The RTL computes S with shifts and small constant products, and the logic bench's expected code applies the same formula to the register's E and the lower window's excess, which it also checks against its ring table within 10 % of E and 2 half periods. Its case of a slow band 2 % off on a ring twice as steep above vmid now takes code 5 where the chord alone gives 4, because that band locks in the lowest fifth of its span. The models follow the logic: `fit.slope_count` bends the count of each span that the search's read can pick, and the loop-gain, model, loop, spur and jitter benches take their codes from it. The bend weighs the two windows' errors by (1 + b / 2) / 2 and (1 - b / 2) / 2, so the bent count carries the same error of one count either way as the chord.

We picked the bend on the loop-gain bench's stored points of 4a85432 at all three corners, with Kpd scaled by tail units for codes that run had not measured. No bend gave 4.07 to 9.57 MHz and 2.03 dB at ff. A bend of a quarter of the chord gave 1.82 dB, a half gave 1.60 dB, and three quarters gave 1.58 dB but took ss to 20.07 MHz, over its limit. The parabola's exact slope at the lock, which needs a square root, gave no better figures at any bend and was not used.

| Attempt | Run | tt | ss | ff |
|---|---|---|---|---|
| none, held band bank | 4a85432 | 6.07 to 12.84 MHz, 1.07 dB | 9.67 to 16.36 MHz, 0.85 dB | 4.07 to 9.57 MHz, 2.03 dB |
| 4. gm code bent to the lock | the tree committed as 30ff697 | 7.36 to 12.58 MHz, 0.95 dB | 8.87 to 17.18 MHz, 1.00 dB | 5.58 to 8.74 MHz, 1.60 dB |

These are the loop-gain bench's figures (`signoff sim signoff/tether.toml loopgain --corner CORNER`, schematic ring points and Kpd at every lock, model loop) at every N from 12 to 18. Every row is met at every corner, and the peaking at ff is now 20 % inside its limit. At ss the greatest bandwidth rose from 16.36 to 17.18 MHz, 14 % inside its limit where we aim for 15 %. It is N = 15 in band 8, read on target and counted over the whole span, which locks in the middle of the span in vctrl. The bend places the lock by frequency, and on a bent curve that lies below the middle of the span, so this lock's count bends to 12.02 where its local slope gives 13.09, and one count of error then rounds it to code 5. At ff the greatest peaking, 1.60 dB, is N = 12 in band 30 at code 4, the low end of its count's error (the bent count of 10.93 rounds to 5 and reads 4 one count high). The logic bench (`signoff sim signoff/tether.toml logic`, Verilator) gave 552 checks and 0 failures, and the reset test in Icarus 35 outputs and none unknown. The bend's products grew the routed logic to 2926 cells and 343.3 um2 (`make flow-build` and the flow bench on 30ff697, 13.4 CPU-minutes for the flow), against 2450 cells and 296.5 um2 in the README's sign-off run on fc09052. Its worst setup slack with the 5 % derate is 0.364 ns at the slow library and its worst hold slack 0.018 ns at the fast one, with no route violation and no unconstrained endpoint. The standby bench at tt on the same tree gave 52.99 uW in all, the logic 12.66 uW of it. The model bench, the loop bench, the spur bench and the jitter estimate take their gm code through the same rule but were not run on this change.

| Run | CPU |
|---|---|
| loop-gain bench at tt, ss and ff, 4a85432 | 374 s, 334 s, 525 s |
| loop-gain bench at tt, ss and ff, 30ff697 | 316 s, 397 s, 473 s |
| standby bench at tt, 30ff697 | 128 s |

## The first pick rule took in bands the search never keeps

The first version kept every band whose count lay within two counts of the nearest band's. At ff, where the bands are 2 to 3 % apart, that took in a third band at N = 13 to 18, and the loop-gain bench on eba8270 gave 2.58 MHz and 2.94 dB there (N = 17, band 19, lock at 0.200 V). A count reads its true value rounded down or up, the binary search ends on a band that can read fast above one that can read slow, and the neighbour replaces it only when it reads strictly nearer. The picks now follow those reads (05fc812), and the same ff points give at most two bands.

## Fine points after a step of vctrl

In the first runs the fine points of a band shared one transient with its other points. A point read differently depending on the step that led to it. At ss band 0 at 0.318 V read 4.4802 GHz after a 20 mV step and 4.4862 GHz run alone, which moved the slope at N = 18 from -2.35 to -2.14 GHz/V. Each fine point now runs from its own start (76facb4), so it does not depend on which other points a bench happens to run. The levels vlo, vmid and vhi still run in one transient a band. Which of the two readings is nearer the settled ring has not been checked.

## Cost

| Run | CPU |
|---|---|
| loop-gain bench, ss, 76facb4 | 488 s |
| loop-gain bench, tt, 76facb4 | 414 s |
| loop-gain bench, ff, 76facb4 | 512 s |
| model bench, ss, 05fc812 | 985 s |

At ss the loop-gain bench spent about 60 s on the detector, 55 s on the band map, 175 s on the ring points and 200 s on the gain blocks of codes 4, 5 and 6. In the model bench on 05fc812 the ring points added 110 s at ss, with the fine points still sharing transients. Its gain blocks of the codes the logic can set, with code 7 at 0.30 V for acquire and wake, take 54 detector cycles, against 57 for codes 1, 4 and 7 before, so the model bench is longer by the ring points.

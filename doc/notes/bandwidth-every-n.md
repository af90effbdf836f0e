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

The sign-off runs of .ci/run on c8167c7 and 7498720 gave the same figures as attempt 3 at every corner. Every row is met at every corner. The peaking at ff, 1.78 dB, stays within 15 % of its limit. It comes from the ff tuning curve, which flattens towards vlo (-1.18 GHz/V at the N = 13 lock against -1.46 GHz/V over vlo to vmid), and from the count's error, which can round the code down to 4 there. A fourth change would have to flatten the slope spread within a band at ff or refine the gm step, and none is tried yet.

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

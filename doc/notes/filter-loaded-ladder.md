# Loop filter solved as the loaded ladder

The loop filter is a ladder. The detector's current enters iin, where C2 goes to ground beside R1 in series with C1. R3 runs from iin to vctrl, and C3 goes from vctrl to ground. vctrl drives the ring's header. In the netlist the node we call iin is c2, behind the hold switch, and the five parts are 5 kohm, 45 pF, 0.9 pF, 5 kohm and 0.15 pF at tt, scaled by rscale and cscale at the corners.

The linear model (model/loop.py) now takes the transimpedance from iin to vctrl as exactly that network:

    Z(s) = (1 + s R1 C1) / (s [(C1 + C2 + C3) + s (R1 C1 (C2 + C3) + R3 C3 (C1 + C2)) + s^2 R1 R3 C1 C2 C3])

The quickest way to check it by hand is to set every part to 1. The zero then cancels a pole and Z = 1 / (s (s + 3)), which is -0.1 - 0.3j at s = j.

Filter.polynomials gives this numerator and denominator once, and the transimpedance, the phase used for the crossover and phase margin, and the closed-loop poles are all taken from it, so they cannot disagree. Everything that runs the linear loop goes through it: the fit's loop rows and so the loop-gain bench's bandwidth_low, bandwidth_high and peaking figures, the loop shaping in the jitter estimate, and the model's command line.

## Cause

The model used to take R3 C3 as a low-pass after iin that did not load it:

    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)) (1 + s R3 C3))

Multiplied out, this lacks C3 in the integrating capacitance and R1 C1 C3 in the s term. Up to a few hundred MHz R3 is small against the reactance of C3, so C3 sits beside C2 and moves the second pole from 36 MHz down to 30 MHz at tt (the third moves from 212 to 253 MHz). That costs phase near the crossover, and more so the higher the crossover, so the old form read the peaking low where the loop gain is high. With every part at 1 it gives 1 / (s (s + 2)) in place of 1 / (s (s + 3)).

On the plan's loop (Kpd 0.5 uA/rad, Kvco -2 GHz/V, the tt filter) the difference is small at nominal gain and grows at the top of the gain window:

| Point | Unloaded form | Ladder |
|---|---|---|
| nominal: bandwidth, peaking, phase margin | 7.17 MHz, 0.93 dB, 69.2 degrees | 7.30 MHz, 0.95 dB, 68.0 degrees |
| 0.7 times the gain, R and C 20 % low: bandwidth, peaking | 4.14 MHz, 1.97 dB | 4.16 MHz, 1.99 dB |
| 2 times the gain, R and C 20 % high: bandwidth, peaking | 20.2 MHz, 1.13 dB | 19.3 MHz, 1.48 dB |

On the old band plan, where the loop at ss locked on steep slopes at N = 13 to 15, the design review (Review of the loop at every N and of the loop bench's evidence, H9) gives the ladder's peaking on the loop-gain bench's rows at ss as 2.98 dB against 2.57 dB at N = 14, 1.34 against 1.01 dB at N = 13 and 1.15 against 0.84 dB at N = 18. We did not have that run's data, so those figures were not evaluated again here.

## Fix

The model solves the ladder as above. Its tests in tests/test_loop_model.py check Z against the hand values with every part at 1 and with R3 at 2 (R1 and R3 swapped must give a different answer), against a nodal solve of iin and vctrl at seven frequencies for four filters, the filter's and the loop's phase against the unwrapped angle of the complex gain, C3 going to zero against the unloaded form, the closed-loop poles as roots of 1 + G, and the peaking at the top of the gain window (1.48 dB, where the unloaded form gives 1.13 dB). A one-off AC run in ngspice of the five passive parts, wired as in the filter's netlist, agreed with the ladder within 3e-9 from 10 kHz to 10 GHz and with the unloaded form only within 14 %. That deck is not kept.

## Figures on the sign-off run

We evaluated the loop rows again from the data that the loop-gain bench stored in the sign-off run on 7498720 (loop_gain.json at each corner), with no new simulation. These are model figures, from the fit's loop rows on the ring points and Kpd that the run measured on the schematic, over every N from 12 to 18, every band that band search can keep and both ends of the Kvco count (19 rows at tt, 15 at ss and 19 at ff). The row that sets each figure is given as N, band and gm code.

| Corner | Least bandwidth, unloaded | Least bandwidth, ladder | Greatest bandwidth, unloaded | Greatest bandwidth, ladder | Peaking, unloaded | Peaking, ladder |
|---|---|---|---|---|---|---|
| tt | 6.391 MHz (14, 16, 3) | 6.493 MHz (14, 16, 3) | 15.437 MHz (13, 17, 5) | 15.432 MHz (13, 17, 5) | 1.004 dB (14, 16, 3) | 1.022 dB (14, 16, 3) |
| ss | 10.352 MHz (18, 4, 3) | 10.401 MHz (18, 4, 3) | 16.424 MHz (16, 6, 4) | 15.939 MHz (16, 6, 4) | 0.588 dB (18, 4, 3) | 0.788 dB (16, 6, 4) |
| ff | 4.715 MHz (13, 28, 4) | 4.745 MHz (13, 28, 4) | 11.056 MHz (17, 21, 5) | 11.238 MHz (17, 21, 5) | 1.779 dB (13, 28, 4) | 1.800 dB (13, 28, 4) |

The unloaded figures are those the run reported. Every row still meets its limit (bandwidth_low at least 4 MHz, bandwidth_high at most 20 MHz, peaking at most 2 dB). The load matters most at ss, where R and C are 20 % high and the highest gm code of an N puts the crossover near 8 MHz. Six such rows change by more than 0.05 dB:

| N, band, code at ss | Peaking, unloaded | Peaking, ladder | Bandwidth, unloaded | Bandwidth, ladder |
|---|---|---|---|---|
| 12, 11, 4 | 0.537 dB | 0.718 dB | 15.85 MHz | 15.42 MHz |
| 13, 10, 5 | 0.509 dB | 0.611 dB | 14.64 MHz | 14.35 MHz |
| 15, 8, 6 | 0.509 dB | 0.614 dB | 14.68 MHz | 14.38 MHz |
| 16, 6, 4 | 0.573 dB | 0.788 dB | 16.42 MHz | 15.94 MHz |
| 17, 5, 4 | 0.519 dB | 0.668 dB | 15.37 MHz | 14.99 MHz |
| 18, 4, 4 | 0.510 dB | 0.622 dB | 14.80 MHz | 14.49 MHz |

On the other 47 rows the ladder reads the peaking 0.02 to 0.05 dB higher and the bandwidth between 1.4 % lower and 1.8 % higher. The peaking at ff, 1.80 dB at N = 13, band 28, code 4, is still within 15 % of its limit.

The README's table and per-N tables still give the figures that the run on 7498720 printed with the unloaded form. The next sign-off run will give the ladder's.

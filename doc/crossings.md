# Block runs at the corner crossings

The specification's ranges allow two corners that the sign-off corners do not cover: the slow process cold (ss, 0.665 V, -40 C) and the fast process hot at low supply (ff, 0.665 V, 125 C). At each crossing the passives are set against the transistors, R and C at 0.8 with the slow devices and at 1.2 with the fast ones. The ring's band capacitors and the bias resistor move the ring range and the loop gain the other way, so the ring, the bias and the model were also run with the other pairing (1.2 slow, 0.8 fast).

These runs are made once, outside CI, with `signoff sim`. It takes the process from `--corner` and replaces the corner's temperature, supply and parameters with each `--at`, for example

```
signoff sim signoff/tether.toml ring --corner ss --at temp=-40 --at vdd=0.665 --at rscale=0.8 --at cscale=0.8 --out build/signoff/cross-ring-sscold-r08
```

The header that the bench then reads holds the SS models, `.temp -40`, vdd = 0.665 and rscale = cscale = 0.8, with wscale left at 1, so every passive is set and no own way was needed. Every run below was made on 2026-12-20 (UTC) on the cells and benches of commit 26c20bd, and its name is its output folder under build/signoff/ without the cross- prefix. A name gives the bench, the crossing and the scale of R and C, so model-ffhot-r08 is the model bench with `--corner ff --at temp=125 --at vdd=0.665 --at rscale=0.8 --at cscale=0.8`. The ring and block figures come from the schematic. The loop figures come from the model (model/loop.py and the behavioural loop), fitted to block measurements that the model bench made on the schematic at the same crossing.

## Ring

The whole ring bench (all 32 bands over vctrl, then the 4.0 GHz point with the clock buffer and its loads) meets its three rows at both crossings with both pairings. The least overlap, 106 % of a step, is at the fast hot crossing with R and C at 1.2.

| Crossing | R, C | range_low | range_high | band_overlap | Band and Kvco at 4.0 GHz | Quadrature error, nominal | Ring and clkbuf power | Run, CPU |
|---|---|---|---|---|---|---|---|---|
| slow cold | 0.8 | 1.455 GHz | 6.727 GHz | 195 % | 7, -5.76 GHz/V | 1.24 deg | 1.11 mW | ring-sscold-r08, 2.9 min |
| slow cold | 1.2 | 1.043 GHz | 6.182 GHz | 151 % | 4, -6.50 GHz/V | 1.45 deg | 1.26 mW | ring-sscold-r12-halfstep, 6.1 min |
| fast hot | 1.2 | 1.435 GHz | 6.388 GHz | 106 % | 7, -2.27 GHz/V | 1.32 deg | 1.71 mW | ring-ffhot-r12, 2.7 min |
| fast hot | 0.8 | 1.955 GHz | 6.826 GHz | 148 % | 11, -1.93 GHz/V | 1.19 deg | 1.54 mW | ring-ffhot-r08, 2.8 min |
| limit | | at most 3.0 GHz | at least 4.5 GHz | at least 30 % | | | | |

The run at the slow cold crossing with R and C at 1.2 (ring-sscold-r12) stopped on "timestep too small" in bands 26, 28 and 30, a numerical failure of the trapezoidal rule that the note "Ring sweeps stopped at the slow cold crossing" describes. Its row first came from a copy of the project in which the ring sweep reruns at half the maximum step after such a failure (ring-sscold-r12-halfstep). The ring sweep now has that retry, and the committed ring bench rerun at this crossing (main-ring-cross, `signoff sim signoff/tether.toml ring --corner ss --at temp=-40 --at vdd=0.665 --at rscale=1.2 --at cscale=1.2`, 6.1 CPU-minutes) gave the same 1.043 GHz, 6.182 GHz and 151 %. The model bench at this pairing (model-sscold-r12-halfstep) still comes from the patched copy.

The slow cold ring is steep near its 4.0 GHz point (Kvco of -5.8 and -6.5 GHz/V against -1.8 at tt). We expect that the header's threshold, which rises in the cold and in the slow process, brings it close to cut-off in the upper part of the vctrl range, but this was not probed. The loop takes its Kvco from the band and vctrl where it locks at each N, which the next table covers.

## Loop through the model

The model bench measures the detector, the ring tuning, the wake error and the held filter's leakage at 125 C on the schematic at the crossing, fits the model, and gives the bandwidth and peaking rows over N = 12, 16 and 18 with the gm codes that both extremes of count error give, then runs cold start and relock. Each model run's `signoff sim` exits 1, because the jitter rows have no figure yet (the jitter estimate is not built). The bench itself finished without error in every run listed here.

| Crossing | R, C | ibgm | gm code at N = 12, 16, 18 | bandwidth_low | bandwidth_high | peaking | Loop gain against tt | relock | Run, CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt (reference) | 1.0 | 6.04 uA | 3, 3, 3 | 5.73 MHz | 8.83 MHz | 1.08 dB | 1 | 2.16 ps | model-tt, 6.7 min |
| slow cold | 0.8 | 5.99 uA | 3, 3, 3 | 5.99 MHz | 7.80 MHz | 1.49 dB | 0.77 to 1.33 | 1.75 ps | model-sscold-r08, 7.0 min |
| slow cold | 1.2 | 3.81 uA | 3, 3, 3 | 6.70 MHz | 8.24 MHz | 0.75 dB | 0.90 to 1.32 | 2.41 ps | model-sscold-r12-halfstep, 6.5 min |
| fast hot | 1.2 | 6.79 uA | 4, 4, 4 to 5 | 10.96 MHz | 14.83 MHz | 0.57 dB | 1.14 to 2.15 | 0.90 ps | model-ffhot-r12, 7.0 min |
| fast hot | 0.8 | 10.35 uA | 4, 4, 4 to 5 | 11.02 MHz | 15.06 MHz | 1.00 dB | 1.45 to 2.32 | 0.10 ps | model-ffhot-r08, 6.9 min |
| limit | | | | at least 4 MHz | at most 20 MHz | at most 2 dB | | at most 10 ps | |

Here the loop gain is Kpd x R1 x |Kvco| at the lock point, with the gm code that the logic's rule gives, divided by the same product at tt and the same N. It was worked out from each run's fit (fit.json in the run folder) with the fit's own loop rows. The bandwidth, peaking and relock rows are met at both crossings with both pairings. The cold start (a stretch row) took 5.9 to 6.7 us, as at the sign-off corners, and locked every time.

The model run at the slow cold crossing with R and C at 1.2 (model-sscold-r12) stopped in the fit's ring sweep on the same timestep failure as the ring bench, so its row comes from the same copy with the half-step retry.

Two caveats hold for the loop rows. First, they take the gm code from the count that the fitted tuning model gives at the lock point. In the behavioural cold start the logic's own count chose code 2 at the slow cold crossing with R and C at 1.2 (43 half periods) and code 5 at the fast hot crossing with R and C at 0.8, where the rows assume 3 and 4 at N = 16. The fitted Kvco at the lock point is 22 % below and 14 % above the ring's local slope in those runs (16 % above at tt). model/loop.py with the cold start's codes gives 7.77 MHz and 0.69 dB, and 14.56 MHz and 0.85 dB, at N = 16, so the rows still hold. Second, codes 2, 3, 5 and 6 are not measured, and the fit takes their gain per unit from the nearest measured code, which makes code 2 give more Kpd than code 3 at the slow cold crossing (the open case detector-fit-ff).

## Bias and loop gain

The bias is a beta multiplier near weak inversion, so its gm unit current is close to n Vt ln(8) / R. It rises with absolute temperature and falls with R. The sign-off corners pair the hot end with high R and the cold end with low R, so the two effects largely cancel there, while the crossings can add them. With R at 1.2 at the slow cold crossing ibgm falls to 3.81 uA (0.63 times tt), and with R at 0.8 at the fast hot crossing it rises to 10.35 uA (1.71 times). With the other pairing it is 5.99 and 6.79 uA. ibcp and ibhold follow in proportion (3.17 uA and 0.64 uA at the low end).

An earlier version of this page took 0.63 and 1.71 for the loop gain's spread, and listed the slow cold crossing as below the 0.7 times nominal that the plan allows. That was wrong. The filter's R1 is scaled by the same rscale as the bias resistor, and above the filter zero the crossover is set by Kpd x R1 x Kvco, so R drops out of Kpd x R1. Against tt, ibgm x R1 is 0.76 and 0.79 at the slow cold crossing and 1.35 and 1.37 at the fast hot one, which is the temperature term alone (233 K / 298 K = 0.78 and 398 K / 298 K = 1.34). The gm calibration then takes out most of the Kvco spread through the count. The model gives a loop gain of 0.77 to 1.33 times tt at the slow cold crossing and 1.14 to 2.32 at the fast hot one, and every bandwidth and peaking row met. The upper end passes the plan's 2.0 because that window was a sizing rule for the filter at its nominal values, while the rows are judged on the model at the crossing's own R and C.

The bias itself is unchanged. The helper's charge pump runs from ibcp, and at 3.17 uA (slow cold, R at 1.2) it gives about two thirds of its nominal current. The model's helper still uses the plan's 5 uA (the open case model-helper-fit), so the cold start at that pairing does not show the slower pull-in.

## Other blocks

Each block's own bench was run at both crossings with the passives against the transistors (blocks-sscold-r08 and blocks-ffhot-r12, `signoff sim signoff/tether.toml detector divider helper bias filter` with the `--at` settings above), on the schematic.

| Block (bench) | Figure | Slow cold, R and C 0.8 | Fast hot, R and C 1.2 | Status |
|---|---|---|---|---|
| pulser, sampler, gm (detector) | Kpd at code 4, output 0.30 V | 0.553 uA/rad | 0.434 uA/rad | works |
| | pulse width tau_p | 54.2 ps | 36.6 ps | inside 25 to 70 ps |
| | lock point against the pulse centre | -33.7 ps | -22.3 ps | |
| | gm output leakage with the pulse low | 19.3 nA | 83.9 nA | twice the 41 nA of the ss corner, which over Kpd is a fixed lock offset of about 8 ps at 4.0 GHz, with ripple on C2 |
| divider (divider) | every N from 12 to 18 at 5.4 GHz | no error | no error | works |
| | divide by 17 up to | 12 GHz | 12 GHz | top of the bench's ladder |
| pfd, cp (helper) | dead zone | 269 ps | 354 ps | above 167 ps |
| | pump current, mean (least to greatest) | 4.75 uA (4.41 to 4.82) | 4.98 uA (4.56 to 5.18) | |
| | PFD reset pulse | 72 ps | 66 ps | |
| bias (bias) | ibgm, ibcp, ibhold | 5.98, 4.97, 1.01 uA | 6.78, 5.63, 1.15 uA | see above |
| | vmid | 0.287 V | 0.282 V | |
| | start-up | 3.4 ns | 3.2 ns | |
| filter (filter) | preset settling, hold step | 90 ns, 0.011 mV | 124 ns, 0.016 mV | works |
| | droop in hold over 100 us | 0.088 mV | 0.189 mV | under 1 mV |

The two runs took 6.9 and 6.6 CPU-minutes. The dead zone at the fast hot crossing (354 ps) lies above the 330 ps that the model's helper assumes at ss, which the open case model-helper-fit already covers, and the lock offset from the hot gm leakage is not a row of the specification.

The slip detector's margin bench ran at both crossings with the passives against the transistors (main-slip-sscold and main-slip-ffhot, `signoff sim signoff/tether.toml slipmargin` with the `--at` settings above, about 2.2 CPU-minutes each, on the schematic). With ph0 at the pulse centre it gave a setup margin of 60.8 ps (slow cold) and 59.6 ps (fast hot) and a hold margin of 68.9 ps at both, the least of N = 12 and 18, against the project's own limits of 40 and 45 ps. Its clock rose 4.0 and 6.6 ps before the pulse centre.

The standby bench was not run at the crossings, because its power row is set at tt and 25 C, and the droop that the model uses comes from the model bench's own leakage run at 125 C.

# Bandwidth over 20 MHz at ss and N = 12

The model bench's linear rows gave 21.3 MHz of -3 dB bandwidth at ss for N = 12, over the specification's 20 MHz. The rows come from model/loop.py with the gains that the same bench measured on the schematic, and the gm code came from the rule GM_TARGET / (N D) with GM_TARGET = 819:

| Corner | N | Band | Kvco at lock | Kvco count D | gm code | Kpd | Bandwidth | Peaking |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 15 | -2.02 GHz/V | 17.7 | 4 | 0.78 uA/rad | 12.7 MHz | 0.67 dB |
| tt | 16 | 9 | -2.31 GHz/V | 16.6 | 3 | 0.44 uA/rad | 7.3 MHz | 0.92 dB |
| tt | 18 | 7 | -2.09 GHz/V | 16.0 | 3 | 0.39 uA/rad | 5.7 MHz | 1.08 dB |
| ss | 12 | 6 | -1.95 GHz/V | 13.9 | 5 | 1.09 uA/rad | 21.3 MHz | 1.37 dB |
| ss | 16 | 2 | -2.57 GHz/V | 13.1 | 4 | 0.66 uA/rad | 17.2 MHz | 0.64 dB |
| ss | 18 | 1 | -1.69 GHz/V | 12.4 | 4 | 0.56 uA/rad | 8.7 MHz | 0.65 dB |

D is in divided-ring periods over the 256-cycle window, and Kpd is at the row's N and lock vctrl.

## Cause

Three effects add up. The gm calibration counts Kvco only, so it cannot see that the gm unit current is 13 % higher at ss (6.83 uA from the bias cell) or that R1 is 20 % higher. Second, the code GM_TARGET / (N D) held code x Kvco constant but not code x Kvco / N. D counts divided-ring periods, so it already carries a factor 1/N, and N D depends on Kvco alone. Since Kpd = Itail / (pi N), the loop gain still fell as 1/N, and N = 12 ran 1.5 times the loop gain of N = 18 at the same Kvco. Third, the count is taken over vmid ± 50 mV while the loop locks elsewhere in the band, where Kvco differed from the counted slope by 11 to 13 % in these rows.

## Fix

The logic now sets the code as GM_TARGET / D rounded half up and clamped to 1 to 7, with no N, and GM_TARGET = 51. That is 819 / 16, so code 4 still falls at D = 12.8, the count at N = 16 and 2 GHz/V. Because D falls as 1/N, the code now rises with N and cancels the 1/N in Kpd. The logic compares (2k - 1) E with 4 GM_TARGET, where E = 2 D is the count in half periods, so it needs no divider, and the multiplier by N is gone. The model and the fit take the code from the same function (gm_code in the fit script).

This removes the second effect only. The first and third remain, and they set the spread that is left at ss.

## Figures with the new rule

The model bench ran at each corner with the logic of commit c186b12 (`signoff sim signoff/tether.toml model --corner ss`, then tt and ff). The figures are model figures, from model/loop.py fed by gains that the bench measured on the schematic. The fits came out the same as in the first run (same counts and Kvco at every row), so the change of code is the only difference at tt and ss.

| Corner | N | Band | Kvco at lock | Kvco count D | gm code | Kpd | Bandwidth | Peaking |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 15 | -2.02 GHz/V | 17.7 | 3 | 0.59 uA/rad | 8.8 MHz | 0.82 dB |
| tt | 16 | 9 | -2.31 GHz/V | 16.6 | 3 | 0.44 uA/rad | 7.3 MHz | 0.92 dB |
| tt | 18 | 7 | -2.09 GHz/V | 16.0 | 3 | 0.39 uA/rad | 5.7 MHz | 1.08 dB |
| ss | 12 | 6 | -1.95 GHz/V | 13.9 | 4 | 0.87 uA/rad | 17.3 MHz | 0.66 dB |
| ss | 16 | 2 | -2.57 GHz/V | 13.1 | 4 | 0.66 uA/rad | 17.2 MHz | 0.64 dB |
| ss | 18 | 1 | -1.69 GHz/V | 12.4 | 4 | 0.56 uA/rad | 8.7 MHz | 0.65 dB |
| ff | 12 | 31 | -2.68 GHz/V | 20.3 | 2 | 0.59 uA/rad | 9.2 MHz | 1.11 dB |
| ff | 12 | 31 | -2.68 GHz/V | 20.3 | 3 | 0.57 uA/rad | 8.9 MHz | 1.14 dB |
| ff | 16 | 21 | -2.48 GHz/V | 18.6 | 3 | 0.40 uA/rad | 5.7 MHz | 1.54 dB |
| ff | 18 | 17 | -2.91 GHz/V | 18.2 | 3 | 0.36 uA/rad | 5.9 MHz | 1.50 dB |

Each row is one code that a count error of half a period either way allows. Only ff at N = 12 sits near a boundary (51 / 20.3 = 2.51), so both codes 2 and 3 are judged there.

| Corner | Lowest bandwidth | Highest bandwidth | Peaking | CPU of the run |
|---|---|---|---|---|
| tt | 5.73 MHz | 8.83 MHz | 1.08 dB | 416 s |
| ss | 8.73 MHz | 17.31 MHz | 0.66 dB | 399 s |
| ff | 5.69 MHz | 9.17 MHz | 1.54 dB | 334 s |

Every corner now meets the bandwidth limits (4 to 20 MHz) and the 2 dB peaking limit. The margin at ss is 2.7 MHz, and the 2:1 spread between N = 16 and N = 18 there comes from the third effect (the counted slope is 2.05 GHz/V at N = 16 and 2.18 GHz/V at N = 18, against 2.57 and 1.69 GHz/V at lock).

At ff and N = 12, code 2 gives slightly more Kpd than code 3. Codes 2 and 3 are not measured. They take the gain per tail unit of codes 1 and 4, and at ff code 4 measured 0.53 uA/rad at 0.30 V against 0.68 and 0.67 uA/rad at 0.15 and 0.45 V, which makes code 1's gain per unit the larger one.

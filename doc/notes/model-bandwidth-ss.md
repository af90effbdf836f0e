# Bandwidth over 20 MHz at ss and N = 12

The model bench's linear rows gave 21.3 MHz of -3 dB bandwidth at ss for N = 12, over the specification's 20 MHz. The rows come from model/loop.py with the gains that the same bench measured on the schematic:

| Corner | N | Band | Kvco at lock | Kvco count D | gm code | Kpd | Bandwidth | Peaking |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 15 | -2.02 GHz/V | 17.7 | 4 | 0.78 uA/rad | 12.7 MHz | 0.67 dB |
| tt | 16 | 9 | -2.31 GHz/V | 16.6 | 3 | 0.44 uA/rad | 7.3 MHz | 0.92 dB |
| tt | 18 | 7 | -2.09 GHz/V | 16.0 | 3 | 0.39 uA/rad | 5.7 MHz | 1.08 dB |
| ss | 12 | 6 | -1.95 GHz/V | 13.9 | 5 | 1.09 uA/rad | 21.3 MHz | 1.37 dB |
| ss | 16 | 2 | -2.57 GHz/V | 13.1 | 4 | 0.66 uA/rad | 17.2 MHz | 0.64 dB |
| ss | 18 | 1 | -1.69 GHz/V | 12.4 | 4 | 0.56 uA/rad | 8.7 MHz | 0.65 dB |

D is in divided-ring periods over the 256-cycle window; Kpd is at the row's N and lock vctrl.

Three effects add up. The gm calibration counts Kvco only, so it cannot see that the gm unit current is 13 % higher at ss (6.83 uA from the bias cell) or that R1 is 20 % higher. Second, the code GM_TARGET / (N D) holds code x Kvco constant but not code x Kvco / N. D counts divided-ring periods, so it already carries a factor 1/N, and N D depends on Kvco alone. Since Kpd = Itail / (pi N), the loop gain still falls as 1/N, and N = 12 runs 1.5 times the loop gain of N = 18 at the same Kvco. Third, the count is taken over vmid ± 50 mV while the loop locks elsewhere in the band, where Kvco differed from the counted slope by 11 to 13 % in these rows.

Taking the code as GM_TARGET / (16 D), with no N, removes the second effect. With the same fits it gives 17.3, 17.2 and 8.7 MHz at ss (0.66 dB at most) and 8.8, 7.3 and 5.7 MHz at tt (1.08 dB). The logic and the plan keep GM_TARGET / (N D), so the row is listed as unmet.

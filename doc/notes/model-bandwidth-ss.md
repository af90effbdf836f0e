# Bandwidth over 20 MHz at ss and N = 12

The model bench's linear rows gave 21.3 MHz of -3 dB bandwidth at ss for N = 12, over the specification's 20 MHz. At tt the same rows span 5.7 to 12.7 MHz. The table below is from the first run of the bench, whose Kpd was a line fitted to the nearest points (22.2 MHz); the present chord through lock ± 5 ps gives Kpd about 5 % lower.

| Corner | N | Band | Kvco at lock | Kvco count D | gm code | Kpd | Bandwidth | Peaking |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 15 | -2.02 GHz/V | 17.7 | 4 | 0.81 uA/rad | 13.2 MHz | 0.66 dB |
| tt | 16 | 9 | -2.31 GHz/V | 16.7 | 3 | 0.46 uA/rad | 7.6 MHz | 0.90 dB |
| tt | 18 | 7 | -2.09 GHz/V | 16.1 | 3 | 0.40 uA/rad | 5.9 MHz | 1.05 dB |
| ss | 12 | 6 | -1.95 GHz/V | 14.0 | 5 | 1.15 uA/rad | 22.2 MHz | 1.58 dB |
| ss | 16 | 2 | -2.57 GHz/V | 13.2 | 4 | 0.69 uA/rad | 18.0 MHz | 0.74 dB |
| ss | 18 | 1 | -1.69 GHz/V | 12.4 | 4 | 0.58 uA/rad | 9.1 MHz | 0.63 dB |

Three effects add up. The gm calibration counts Kvco only, so it cannot see that the gm unit current is 13 % higher at ss (6.83 uA from the bias cell) or that R1 is 20 % higher. Second, the code GM_TARGET / (N D) holds code x Kvco constant but not code x Kvco / N. D counts divided-ring periods, so it already carries a factor 1/N, and N D depends on Kvco alone. Since Kpd = Itail / (pi N), the loop gain then still falls as 1/N, and N = 12 runs 1.5 times the loop gain of N = 18 at the same Kvco. Third, the count is taken over vmid ± 50 mV while the loop locks elsewhere in the band, where Kvco differed from the counted slope by 11 to 13 % in these rows.

Taking the code as GM_TARGET / (16 D), with no N, removes the second effect. With the same ss fit it gives 18.1 MHz at N = 12, 18.0 MHz at N = 16 and 9.1 MHz at N = 18 (0.77 dB at most). The logic and the plan keep GM_TARGET / (N D), so the row is listed as unmet.

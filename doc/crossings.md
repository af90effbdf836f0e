# Block runs at the corner crossings

The specification's ranges allow two crossings that the sign-off corners do not cover: the slow process cold (ss, 0.665 V, -40 C) and the fast process hot at low supply (ff, 0.665 V, 125 C). Each block's shortest bench was run once at both, outside CI, on the schematics. The ring runs set the passives against the transistors (R and C at 0.8 with the slow devices and 1.2 with the fast ones). The filter and bias runs used the other pairing (1.2 slow, 0.8 fast), which for the bias adds the temperature and resistor terms, so both pairings were seen. The figures below come from those design runs, not from a `signoff run`.

| Block | What was run | Slow cold | Fast hot, 0.665 V | Status |
|---|---|---|---|---|
| ring, clkbuf | schedule calibration (bands 0 and 31 at 0.15 and 0.45 V) and one point, band 9 at 0.30 V | 1.46 to 6.75 GHz; band 9 at 3.66 GHz, nominal quadrature error 1.11 degrees | 1.44 to 6.40 GHz; band 9 at 3.61 GHz, 0.85 degrees | works; the overlap of every band pair was not measured here |
| pulser, sampler, gm | detector charge sweep, code 4 | Kpd 0.615 uA/rad, tau_p 54 ps | Kpd 0.437 uA/rad, tau_p 37 ps | works; tau_p inside 25 to 70 ps |
| slipdet | clock to nearest ph2 edge in lock at 4.5 GHz | 42.8 ps | 54.5 ps | works |
| divider | every N from 12 to 18 at 5.4 GHz | all correct | all correct | works |
| pfd, cp | dead zone and pump current | 380 ps, 4.73 uA | 242 ps, 5.00 uA | works; the dead zone stays above 167 ps |
| filter | preset, hold step and droop over 100 us | droop 0.023 mV | droop 0.118 mV | works |
| bias | output currents and levels | ibgm 3.81 uA | ibgm 10.31 uA | misses the loop-gain window (listed) |

The bias is the one block that moves a loop row at the crossings. Its gm unit current falls to 0.63 and rises to 1.71 times its typical value, and the gm calibration counts only Kvco, so it cannot correct this. At the slow cold crossing the loop gain falls below the 0.7 times nominal that the bandwidth row tolerates. The case stays open in signoff/pending until the bias tracks the gm's need or the calibration measures the detector gain.

# Loop bench at the logic's gm code

The loop bench and the model's settling run held gm code 4, while the logic sets the code from its Kvco count, so lock_typical, lock_corners and model_agreement were judged at up to twice the loop gain that runs (the design review, G2). The bench now sets the code as the logic does. It reads the Kvco count on the fitted period model of the 4.0 GHz band between the bias cell's preset levels, over the logic's KVCO_WINDOW at N = 16, and applies the logic's rule, GM_TARGET over the count rounded half up and clamped to 1 to 7. The logic counts both edges of div, so its count may be half a divided period off either way. Both ends are taken, and where they round to different codes every run is made at each code and the rows take the worse. The spur bench reads its code through the same helper and keeps the larger one.

The fit's wide detector sweep is at code 4, and it also gives the preset levels that the code needs, so it stays. Any other code gets a short sweep of five leads across code 4's lock point, the same gain block that the full fit runs for its other codes, and its lock delay moves from code 4's by the shift of its lock point. That block simulates 8 reference cycles where a wide sweep at the code would simulate 17 and a timing run, and at ff it took 25 s of CPU. The settling calibration runs with the gm off, so one calibration serves every code. The ten-cycle transistor check runs once, at the highest code, whose tail draws the most power. Its count and its correction sign do not depend on the code.

## Results

Measured by the loop bench (`signoff sim signoff/tether.toml loop --corner CORNER`) at tt on dde7663, and at ff on the tree committed as dde7663, which differs from that run only in the wording of one of the fit's missing reasons and in loading benches/fit.py once. ss was not run. The settling run uses the fitted ring and divider, the check is on transistors, and the model is the behavioural model on the same fit. In the ff code 4 column, Kpd and lock delay come from the same ff run's wide sweep, and the settling times from the sign-off run on 3cf9a04.

| Figure | tt, code 3 | ff, code 3 | ff, code 4 |
|---|---|---|---|
| Kvco count at N = 16 | 16.87 | 18.67 | |
| Kpd at the middle output | 0.483 uA/rad | 0.515 uA/rad | 0.530 uA/rad |
| lock delay | 42.1 ps | 32.6 ps | 34.3 ps |
| settling run, step and settling time | 15.6 ps, 48 ns | 15.6 ps, 68 ns | 56 ns |
| model settling time | 56 ns | 84 ns | 80 ns |
| settling_diff_pct | 16.7 % | 23.5 % | 42.9 % |
| locked (settling run and check) | 1 | 1 | 1 |
| power in the check | 2.34 mW | 3.29 mW | |
| CPU of the bench | 1727 s | 1991 s | |

Both counts lie at least 1.7 from the nearest rounding point (14.6 and 20.4), well beyond the count error of 0.5, so each corner runs one code. At tt, code 4's Kpd is 0.589 uA/rad, and code 3's is 82 % of it. At ff the CPU splits into the fit 323 s, the code 3 gain block 25 s, the settling calibration 198 s, the settling run 595 s, the transistor check 843 s and the model 6 s. A corner whose count gave two codes would add a settling run and a model run, about 10 minutes.

## What the ff run shows

Kpd of code 3 is 97 % of code 4's at ff and 82 % at tt, not the three quarters that a count of tail units gives. Both the fit's loop rows and the model scale an unmeasured code from the nearest measured one by its tail units, and for code 3 at ff that would have given 0.398 uA/rad. The bench now measures the codes it runs, so its figures do not depend on that scaling, but the loop rows still do.

At code 3, model_agreement is still missed at ff, at 23.5 % against the specification's 20 %. The settling run settles in 17 reference cycles and the model in 21. Within 6 ps of its final error, the model's error falls by 13 % a reference cycle and the settling run's by 19 %, so the model's small-signal loop is slower at ff. The model also ends 2.4 ps from where it held before the step, while the settling run ends 0.3 ps from it, so the model has further to settle. In the first eight cycles after the step the model moves faster than the settling run, at 1.04 against 0.70 ps a cycle. The model's detector, which is a window sized from code 4's saturated charge, is the first place to look.

# The ten-cycle check's calibration at ss

The sign-off run on 46aa085 stopped in the loop bench at ss with "check: ring stayed -199.9 ppm from 4.0 GHz after 6 calibration runs", so lock_corners, model_agreement and loop_check_ratio had no figure there. A loop bench run at ss on the same code (4a85432, schematic, outside CI) repeated it run for run:

| Run | vctrl | Error | Start kick |
|---|---|---|---|
| coarse 1 (5 ns, no reference) | 0.237477 V | +113 ppm | -0.46 mV |
| calibration 0 | 0.237477 V | -3523.0 ppm | -0.46 mV |
| calibration 1 | 0.228909 V | -226.3 ppm | 0.84 mV |
| calibration 2 | 0.228321 V | 20.7 ppm | 0.68 mV |
| calibration 3 | 0.228370 V | 45.5 ppm | -0.29 mV |
| calibration 4 | 0.228279 V | 53.4 ppm | 0.01 mV |
| calibration 5 | 0.228893 V | -199.9 ppm | -0.07 mV |

Band 7 holds 4.0 GHz at ss, and no tolerance was the cause. There were two faults in the bench.

## Start offsets that kept moving

Each calibration run moved the start offsets of vctrl and vtune by the secant of the last kicks, even when the kick was already well inside its 1 mV tolerance. A new offset moves the ring by tens of ppm, so the secant of frequency against vctrl joined runs that differed in two ways. Between calibrations 2 and 3 vctrl rose by 49 uV and the ring got faster, which the secant read as a Kvco of the wrong sign, and calibration 5 stepped 0.6 mV the wrong way. The settling run's calibration at ss showed the same thing on a smaller scale (23.6, 28.0, then 174.2 ppm before 7.3 ppm).

The offsets now move only while the kick is outside its tolerance. The secant joins only runs from the same offsets at the same step, and a secant of the wrong sign is not used, so the last good slope (at first the fit's Kvco) serves.

## A ring that had not settled

Started from rest, with the bank's held nodes and lines at their nominal level, the transistor ring at ss ran 0.66 % fast in its first 2 ns and settled only after about 12 ns. The bank's plates and level lines start at 0.31 V, are pushed up to about 0.39 V by the ring's first swing, and come back through their hold resistors with a time constant of about 2.5 ns (a 40 ns probe of the deck of calibration 5, every node saved). The coarse runs read 2 to 5 ns into that, and the calibration's window of 6 to 14 ns read about 200 ppm faster than the settled ring (-354 against about -540 ppm in the probe). The closed runs then drifted by the difference.

The check's first coarse run now lasts 15 ns from rest. Every later run starts from the ring's own state at a rising edge at least 0.6 ns before the end of the run before it: the ring's phases, stage and supply nodes, the whole band bank with its level lines and vbank, and the inner nodes of the dummy ring load. The lock-point run and the check start from the state that the accepted calibration run started from, so they also share its reference placement. The header's start kick is still there with a settled ring, because the device's inner nodes start at zero, so the kick offsets are found as before.

With both changes the check alone at ss on the same fit (`benches/whole_loop.py --fit fit_codes.json --runs check`, working tree of 6e0cba5) ran three coarse runs (-2045, -308 and -35 ppm) and two calibration runs (182.4 and -0.4 ppm). The whole check, lock point and ten cycles included, took 639 CPU-seconds, where the failing one had spent 491 on its coarse and calibration runs alone.

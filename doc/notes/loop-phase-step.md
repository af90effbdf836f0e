# Loop bench: a true phase step and a lock test that sees drift

The first loop bench calibrated the ring open loop, without the reference or the gm, and accepted 300 ppm. Its "start error" was then mostly a frequency error, and its lock test (every error within 10 ps of the mean, ring within 100 ppm) passed a run that was still drifting at -41 ppm. The bench now starts in lock, steps the reference, and judges lock on drift as well as spread.

## How a run is made

Each run starts with uic from the filter's levels and the ring's kick, with the supply already up. The reference starts 6 ns later, with its first edge placed so that the ring crossing sits at the fit's lock delay after it.

1. Calibration. The closed run's own deck is run for two reference cycles with gm_en low, so the reference, pulser and sampler work and the filter is closed, and only the gm's charge is missing (see the note on the held calibration). vctrl is found by secant steps until the ring is within 10 ppm of 4.0 GHz over those two cycles. The ring header's start kick is cancelled by an offset on the initial vtune and vctrl (see the note on the start kick). The accepted error is printed as s_start_freq_error_ppm.
2. Step. The closed run takes the same initial state, runs 12 reference cycles in lock, and then every later reference edge comes 15 ps earlier, so the ring is 15 ps late against a reference that has moved once. It runs 40 cycles after the step.
3. Lock and settling. Locked means that the sampled phase errors of the last 20 reference cycles lie within 2 ps of their mean and that a straight line fitted to them moves less than 1 ps over the 20 cycles (about 12 ppm at 4 GHz), and that the run has settled. The settling time is counted from the stepped edge to the first sampled edge after which every error stays within 2 ps of the final mean, so it comes in whole reference cycles of 4 ns.

The settling run carries the fitted ring and divider (see the note on the two runs). The ten-cycle check on transistors uses the same calibration to 0.1 %, runs its reference at the calibrated ring frequency over N, and starts the ring 10 ps late.

## Results

`signoff sim` of the loop bench at each corner, with the fit that benches/fit.py measured in the same run. tt and ff are from the committed bench, ss from the same bench before its last change, which only keeps a calibration and its closed run at one step. The settling figures come from the settling run (fitted ring, divider, clock buffers, PFD, charge pump and slip detector; pulser, sampler, gm, filter and bias on transistors). The check figures and the power come from the ten cycles with every block on transistors (schematic, estimated wire loads). The model figure comes from the behavioural loop of model/behavioural.py with the same fit.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, Kvco, lock delay (fit) | 9, -1.81 GHz/V, 42.3 ps | 2, -2.44 GHz/V, 60.0 ps | 21, -2.18 GHz/V, 34.3 ps |
| frequency error at the first edge (s_start_freq_error_ppm) | -1.2 ppm | -3.5 ppm | 6.3 ppm |
| error before the step, against the final lock point | -1.1 ps | -0.06 ps | -0.28 ps |
| step seen at the first stepped edge | 15.5 ps | 15.3 ps | 15.4 ps |
| settling to 2 ps (s_settle_ns) | 48 ns | 32 ns | 56 ns |
| spread and drift over the last 20 cycles | 0.21 ps, 0.28 ps | 0.36 ps, 0.50 ps | 0.24 ps, 0.05 ps |
| locked (settling run) | yes | yes | yes |
| ring frequency of the check, against 4.0 GHz | 213 ppm | 83 ppm | 311 ppm |
| divided edges in ten cycles, ring edges a divided period | 10, 16 | 10, 16 | 10, 16 |
| C2 step of the first three pulses, ring 7 to 9 ps late | -0.34 mV | -0.19 mV | -0.43 mV |
| correction of the right sign | yes | yes | yes |
| phase error at the first and last edge of the check | 9.2, 10.1 ps | 7.2, 9.6 ps | 8.9, 4.7 ps |
| power in the check, with the clock-tree loads | 2.25 mW | 1.66 mW | 3.13 mW |
| quadrature error in the check, nominal devices | 0.15 deg | 0.24 deg | 0.14 deg |
| model settling (m_settle_ns), before the model sized its window from the measured charge | 60 ns | 40 ns | 84 ns |
| model against the settling run (settling_diff_pct) | 25 % | 25 % | 50 % |
| CPU of the whole bench, fit and model included | 19.2 min | 22.7 min | 21.0 min |

The lock rows are judged on loop.locked, which is set only when the settling run is locked and the check shows both the right count and the right sign. The check does not hold its phase over its ten cycles at tt and ss. Its reference runs at the calibrated frequency, but the closed filter draws a little charge through iin that the calibration, with the gm off, does not see, and the ring drifts late by 0.1 to 0.3 ps a cycle while the correction builds up. The pulse steps on C2 show that the detector pushes the right way from the first pulse on.

The logic is not in these runs. It spends its first 50 reference cycles after reset waiting for the bias and needs 128 more to declare lock, and the transistor run has ten, so the bench prints no logic lock figure. The model bench runs the logic through d_cosim around the behavioural loop.

# Loop bench in two runs

The specification allows the closed loop on transistors to be replaced by two runs where it would take over 30 minutes a corner, and the whole sign-off has to stay near 200 CPU-minutes. We measured the direct run first, once it was calibrated under its own conditions, and it does not fit.

## The direct run at tt

Every block on transistors, Gear at a 4 ps step, about 570 transistors and four kit flip-flops. The run was calibrated to -3.3 ppm and then given 12 reference cycles in lock, the 15 ps step and 40 cycles after it.

| Part | Runs | CPU |
|---|---|---|
| calibration, 14 ns each | 5 | 476 s |
| closed run, 202 ns | 1 | 1355 s |
| total, fit and model not included | | 30.5 min |

A second direct run at tt, with the start kick cancelled and the calibration made with the gm disabled, took 38.5 CPU-minutes with its fit (248 s): six calibration runs, a closed run that stopped on a timestep error at 4 ps, and the same closed run at 3 ps (1609 s). It did not lock either, because its closed run and its calibration then ran at different steps (see the note on the step fallback).

The closed deck costs 6.7 s of CPU for every simulated nanosecond at tt, and the first loop took about 30 % more at ff. The fit (about 5 minutes) and the model come on top, so the direct run is well over 30 minutes at every corner. That run also started with vctrl 5 mV high (see the note on the start kick) and had not locked after 200 ns, so a direct run that settles would need more cycles still, not fewer.

## The two runs

The settling run keeps the pulser, sampler, gm, filter and bias on transistors and swaps in the ring on the fit's period model, the divider, the clock buffers, and the helper's PFD and charge pump and the slip detector. The helper is off in lock and the slip detector only reports to the logic, but their kit flip-flops cost more than half of the deck and, with the ring's rail-to-rail model outputs, forced a 3 ps step. The clock buffers sit outside the loop and their load on the ring is in the fitted tuning.

| Deck at tt, 14 ns calibration run | CPU | per ns |
|---|---|---|
| every block on transistors | 87 to 99 s | 6.5 s |
| ring, divider and clock buffers fitted, flip-flops on transistors | 58 s (linear ring), over 220 s (fitted ring, 3 ps) | 4.1 s and more |
| ring, divider, clock buffers, PFD, charge pump and slip detector fitted | 27 to 33 s | 2.1 s |

The transistor check is ten reference cycles with every block on transistors, 46 ns after its calibration runs. The calibration has to meet 0.1 % and bring the start kick on vtune under 1 mV, which takes three to five 14 ns runs.

## CPU of the loop bench

One `signoff sim` of the loop bench at each corner, one thread.

| Part | tt | ss | ff |
|---|---|---|---|
| fit (benches/fit.py) | 280 s | 276 s | 290 s |
| settling run, calibration (4, 4 and 5 runs) and 210 ns closed | 565 s | 529 s | 569 s |
| transistor check, calibration (4, 4 and 3 runs) and 46 ns | 564 s | 554 s | 677 s |
| model's settling run | 3 s | 3 s | 4 s |
| whole bench | 1412 s (23.5 min) | 1363 s (22.7 min) | 1539 s (25.7 min) |

At ff two of the check's runs stopped on "timestep too small" at 4 ps and were rerun at 3 ps, which is most of its extra time. The committed bench took 1152 s (19.2 min) at tt and 1258 s (21.0 min) at ff in a second pair of runs, with the same runs made and a less loaded machine. The bench's time-out is 45 minutes. `make loop CORNER=tt` still runs the direct run (the loop_direct bench) for anyone who wants it, outside CI.

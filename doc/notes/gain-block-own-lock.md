# Gain blocks placed around another code's lock point

## What failed

In the .ci/run on c8167c7 the gm-tail fault (the gm tail at half its fins) stopped the loop-gain bench at ss instead of taking bandwidth_low below its limit. The bench measures Kpd of each gm code and output voltage from a short block of leads, 10 ps either side of the lock point that the wide sweep found for code 4 at 0.30 V. With half the tail, code 3 at 0.15 V locked at a lead of 23.1 ps, while its block ran from 20.4 to 40.6 ps, so the chord 5 ps either side of its lock could not be taken, and the fit stopped with "Kpd of gm code 3 at 0.15 V is needed but was not measured".

## Cause

Each code and output voltage has a lock point of its own: the output leakage and the tail current move it, and at ss with half the tail they moved it 7 ps from code 4's. The blocks were placed only around code 4's lock.

## Fix

detector.gain_blocks_following runs the blocks once, and every block whose lock point fell outside its leads runs once more on leads moved onto that lock point: centred on the crossing where the sweep holds one, or moved a whole span towards the sign change where the charge keeps one sign. A block that misses again keeps its reason and still stops the fit. The loop-gain bench, the model bench's fit and the loop bench's gain blocks all take it. Tests in tests/test_detector_bench.py check the move on a known crossing, both signs of a one-sided sweep, garbled input, and that only the missed block runs again.

With the fault applied, `make loopgain CORNER=ss` on the working tree after ca0ec19 ran code 3 at 0.15 V again on moved leads and printed bandwidth_low 3.91 MHz at ss (missed, limit 4 MHz), bandwidth_high 6.52 MHz and peaking 1.06 dB, in 4.0 CPU-minutes. A block whose lock lies inside its leads runs once, as before, so the rerun costs CPU only where a block missed.

# Correction sign read from the filter's relaxation

The first ten-cycle run on transistors started with the ring 10 ps late and reported a correction of the right sign, because vctrl fell by 3.9 mV over the run. It fell for another reason. vctrl was still relaxing from the 50 mV jump at the start of the run (see the note on the start kick), and that relaxation alone moves it down by several millivolts in 40 ns. A late ring needs vctrl to fall too, so the test passed whatever the detector did. The sampled phase error also swung from +20 ps to -19 ps, which a 10 ps offset cannot explain.

The sign is now read from the step that each of the first three pulses puts on C2, from 50 ps before to 250 ps after the reference edge. The gm's charge lands on C2 within the pulse, while the relaxation moves C2 by well under a tenth of that step in 300 ps. Every one of the three steps must have the sign that removes the offset. The net move of vctrl over the run is still printed, but it decides nothing. A test in tests/test_loop_bench.py holds a case where the filter drifts the right way while the pulses push the wrong way, and that case must fail.

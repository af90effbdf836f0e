# Model drifted at the start of the phase-step run

The phase-step run starts the model in lock, with the ring's states and the filter set to the lock point. The first version set vctrl from the period model with trap's frequency error, (2 pi / 100)^2 / 12 = 330 ppm, taken off by formula. The errors then moved by 0.3 ps a cycle before the step and the settled error was still drifting at the end of the 200 ns run.

The reference and window sources put breakpoints in every cycle, so many steps are shorter than the maximum and the ring ran only about 250 ppm slow, which left 75 ppm of real frequency error. The loop took that out through its integrating path with the R1 C1 time constant (225 ns), which is slower than the settling being measured.

The run now calibrates vctrl open loop (gm off) with its own sources and step, to 1 ppm, before the closed run. The errors before the step stay within 0.1 ps. The gm's current pulses still shorten some steps in the closed run, which leaves a few ppm that the loop removes slowly (about 1 ps of slow tail after the step at tt).

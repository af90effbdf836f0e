# Sampler slope lost its samples at 100 steps a cycle

With the ISF runs cut from 200 to 100 steps a cycle, `make budget` at tt stopped with "too few samples around a ring crossing for its slope". The slope of ph0 - ph4 that turns the sampler's noise voltage into a timing error was fitted over +-3 ps around each rising crossing, which at a 2.5 ps step holds two samples, and the fit needs three.

The window is now two time steps either side (+-5 ps at 100 steps of a 4.0 GHz cycle). On the same tt run the slope read 35.92 V/ns over +-5 ps against 36.03 over +-3 ps at 200 steps, 0.3 % apart, so the sampler's share of the estimate does not move. A test at 100 samples a period checks the window and that half as many samples fail.

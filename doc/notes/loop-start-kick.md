# Loop run started with vctrl 50 mV high

The first phase-step runs on transistors at tt never held lock. The filter had been calibrated to -3 ppm with the reference running, the gm on and the filter held, yet the closed run sat about 90 ps from its lock point at the step and was still drifting by 28 ps over the last 20 cycles. vctrl was 5.3 mV above its initial value at the first reference edge and kept moving for the whole run.

The ring's header is a 450-fin PMOS whose gate is vctrl. Every run starts with uic from the filter's initial levels and every other node at zero, so the supply ramp, and the header's own internal nodes coming up at the first time point, pull vctrl up by about 50 mV within the first picoseconds. That charge then drains through R3 into C2 and through R1 into C1 with time constants of a few nanoseconds, so vctrl was still 4.4 mV high 6 ns into the run and 1.1 mV high at 14 ns. The calibration measured the ring over a window in which vctrl was still falling, and the closed run started on a frequency that kept changing. Setting the ring supply node to its running level did not help, and a supply that starts at its level instead of ramping removed only the ramp's share.

Each calibration run now starts vctrl lower than its target by the jump that the previous run showed 0.2 ns into the run, with the offset found by a secant because the jump grows as vctrl starts lower, and a run is accepted only once that jump is below 1 mV. The supply starts at its level. The closed runs take the same offset, so they start from the state that the accepted calibration measured. The fitted behavioural ring of the settling run has no header, and its jump was below 0.2 mV without any offset.

# Calibration with the filter held missed the closed run's start

The loop bench first calibrated vctrl with the reference running, the gm on and the filter held (hold high), as the review of the first loop asked. The ten-cycle run on transistors at tt then drifted by 0.34 ps a cycle from its first edge, about 85 ppm, although the calibration had put the ring within 89 ppm of the reference that the run used.

With hold high the transconductor's output node iin is cut off from the filter. Nothing holds it, and it floated up by 200 mV in the first 5 ns of a calibration run. In the closed run iin is on C2 from the start, and the filter came up differently: at the first reference edge vctrl stood 0.14 mV above its target in the closed run and 0.11 mV below it in the calibration run. With a Kvco of about -2.2 GHz/V that is the 140 ppm seen. Releasing hold just before the first edge would have dumped iin's 200 mV onto C2.

The calibration runs are now the closed run itself with gm_en low: the reference runs, the sampler and pulser work, the filter is closed, and only the gm's charge is missing. The filter then starts up exactly as in the closed run, and the frequency that the calibration measures over its two reference cycles is the one that the closed run starts with.

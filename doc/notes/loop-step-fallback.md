# Closed run at a shorter step than its calibration

The direct run at tt was calibrated to -1.6 ppm in six runs at a 4 ps maximum step. Its closed run then stopped on "timestep too small" at 4 ps and was rerun at 3 ps, as the bench does. It never locked: the sampled phase error fell by 4.5 ps a cycle at first and was still moving by 0.3 ps a cycle after 200 ns, and the ring ended 204 ppm fast.

Gear moves the ring's simulated frequency with the step, by about 1 % between trap and Gear at 50 steps a cycle, so the 3 ps run started several hundred ppm away from the frequency that the 4 ps calibration had found, far beyond what the saturated detector pulls in within the run. The same mix had slowed the calibration at ff, where one run of the secant fell back to 3 ps and the next ones ran at 4 ps.

The secant of a calibration now joins only runs made at the same step, and a run at the other step starts it again with the last slope found. A run that falls back does not hold the later runs at 3 ps, because the fallback is sporadic and a 3 ps run costs a third more. The closed run starts at the step of the accepted calibration run. If it falls back, the bench recalibrates at 3 ps from where it stood and reruns the closed run at 3 ps. Tests with a stand-in for the simulator hold these cases.

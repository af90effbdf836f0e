# Preset looked 0.6 mV off its tap

With preset asserted, vctrl seemed to settle 0.5 to 0.7 mV above vlo and vmid and never move closer, even though nothing draws current from the preset path.

The waveform alternated between two values at every time step. This is the undamped point-to-point ringing of the trapezoidal rule on the small nodes of the resistor string and the tap select, and the true value is the mean of the two. A single sample picked either side.

The filter bench now reads every level as a time average over a 100 ns window, and settling is judged on a 20 ns box average of vctrl. The preset error then came out below 0.1 mV at every corner.

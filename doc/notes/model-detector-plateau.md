# Detector window set from the linear range starved the relock

The model's detector gives its tail current, with the sign of the ring's phase, over a window about the lock time, so its charge per cycle rises with slope Kpd and levels off at the tail current times the window. The window was first twice the linear range of the fit's charge sweep. In the model bench at tt that range is only 6.5 ps (the sweep stays within 5 % of a line that far), so the window was 12.9 ps and the model levelled at 0.39 fC, while the sweep's own plateau is 0.82 fC.

The wake starts 38 ps late on the measured stop-and-release error, far into saturation. With half the real saturated charge the model overshot to -20 ps and crawled back, and the relock error 0.5 us after wake came out at 7.9 ps, close to the specification's 10 ps.

The window now takes its width from the measured plateau, qsat over the code-4 tail (26.8 ps at tt), so the model matches both the slope and the plateau of the sweep. It has a sharp knee where the real curve bends gradually from 6.5 ps on, so it gives a little more charge than the real detector between about 6 and 20 ps. On the same fit the relock error is 3.2 ps.

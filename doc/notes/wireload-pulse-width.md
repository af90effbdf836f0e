# Doubled wire loads widen the sampling pulse

The first `make wireload` run (commit 6c5727d, every bench at wscale 1 and 2) stopped the model and loop benches at tt and ss with wscale 2, in the fit's detector charge sweep: "sweep does not reach both plateaus". Every other bench finished at both wire loads.

The pulse had widened. The pulser's pulse width went from 44 to 73 ps at tt and from 63 to 106 ps at ss (slip-margin bench, which measures it at both wire loads; the model bench's timing run agrees). The fit's sweep has fixed leads from -85 to +95 ps around the pulse centre, which reach the plateaus 0.75 pulse widths either side of lock for pulses up to about 60 ps.

We first made the fit sweep again with its three outer points each side moved beyond the plateau edge when the standard sweep misses it (fit.wide_leads). At ss this could not help. A 106 ps pulse is 0.42 of a ring period at 4.0 GHz, so the charge curve turns back towards the next crossing before it flattens: the late side went from -1.75 fC back up to +1.0 fC within 30 ps. A lead beyond half a ring period also reads as a late one, so the wider sweep stays inside 125 ps. At tt the wider sweep reaches both plateaus.

The cause is in the pulser. Its delay chain was sized so small that the 0.15 fF wire load on each of its nets was a large part of each stage's load, so doubling the wire load nearly doubled the pulse.

The fix is made on commit 8ca82e3. The chain is now three 2-fin stages, each node loaded by the gates of 20 + 20 fins of dummy devices (about 2 fF), and the detector bench gives 38.9, 51.3 and 30.6 ps at tt, ss and ff with wscale 1 and 42.0, 56.0 and 32.7 ps with wscale 2, at most 9.2 % wider. The design, its figures at both wire loads, the slip margins and the CPU of each run are in the note "The pulser's width set by its own load". On it the model bench at ss with wscale 2 got through the fit, cold start and wake, and then stopped in the jitter estimate on a crossing count of the ring's kicked run. The loop bench has not been run again with wscale 2.

# Detector gain twice the tail current

## Symptom

With the tail current switched by the pulse, the charge per cycle changed at about 0.09 fC/ps around lock at tt, almost twice the 2 x Itail (0.048 fC/ps) that a tail of 24 uA can give, and the plateaus were 0.87 fC and -0.66 fC.

## Cause

Between pulses the pair kept conducting from its held inputs and drained the tail node down to about 0.1 V. Each pulse then first recharged that node, and when the switch opened the stored charge ran out through the pair, steered by the value held at the end of the pulse. That part of the charge follows the sign of one sample, not the time the ring spends on either side of its crossing.

## Fix

The tail now runs all the time, so its node never moves far. The pulse steers the two drain currents, through NMOS switches, into the mirror diodes while it is high and into a dump diode while it is low. The dump diode sits at the mirror voltage, so no node is pulled far at either edge.

# Dumping the pair to vss lost the charge

## Symptom

After the dump diode was replaced by a plain switch to vss, the saturated charge at ff fell to about 0.05 fC against 0.3 fC in the run before, although the pulse had grown from 18 to 29 ps, and it fell at tt as well.

## Cause

Between pulses the pair drains sat at 0 V. At each pulse edge the steering switch and the dump switch overlap for a few picoseconds, and for that time the mirror diode was shorted to vss. At the start of the pulse the pair current first had to lift the drain node and the diode from 0 V, and at the end the charge stored on the diode went to vss instead of through the mirror.

## Fix

The dump diode is back. The change had aimed at the off-state leakage of the steering switches, and it had cut the leakage at 125 C by less than 10 %.

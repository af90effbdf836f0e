# Sampler remembered the previous cycle

## Symptom

Near lock the charge per cycle fell from +0.8 fC to -0.5 fC within 20 ps of sampling offset, and in a later run the sampled difference vsp - vsn never crossed zero during a pulse in which the ring did cross.

## Cause

The hold capacitors kept the value from the end of the previous pulse, which in lock is the ring a quarter of a pulse after its crossing, of the opposite sign to the start of the next pulse. The switch needed most of the pulse to slew away from it, so the gm mostly saw the old sample.

## Fix

Both hold nodes are reset to vss while the pulse is low (a 1-fin NMOS each, gated by pulseb). Every pulse then starts from zero difference, and the PMOS pair, with both gates at 0 V, starts with its tail node at its normal level. An equaliser between vsp and vsn, tried first while the ring still drove the switches directly, cleared the memory as well. With the buffered inputs of the present sampler it would leave both gates at mid-rail between pulses, where the pair starves its tail, so the reset to vss took its place.

# Charge pump leaked more than 1 nA when off

## Symptom

With en low and out held at 0.15 or 0.45 V, the first charge pump drove a net 1.7 nA into out at ss (125 C). The pump sits on the loop filter's input in lock, where it is off, so this current is a standing error.

## Cause

Each side of the output is a stack of two off devices, the current source with its gate at the rail and the switch. A stack of two 2-fin PMOS at twice the minimum length leaks about 2.1 nA at ss and the NMOS stack about 0.7 nA the other way (operating-point probe of bare stacks). The first version also had minimum-length switches, which leaked more.

## Fix

The switches now have twice the minimum length, like the sources, and the net leakage at ss is 1.3 nA. We also tried four times the minimum length on the PMOS mirror and switch, which cut the leakage to 0.4 nA. That version was dropped because the least current over the output range fell to 3.5 uA at ss, where the longer PMOS source loses its saturation headroom at out = 0.45 V and vdd = 0.665 V. The remaining 1.3 nA moves the locked sampling loop by about I / Kpd = 1.3 nA / 0.5 uA/rad, roughly 3 mrad, which is negligible.

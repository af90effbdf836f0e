# Output leakage at 125 C

## Symptom

With the pulse low, the gm sourced 93 nA into the output at ss (125 C), 4 nA at tt and 0.4 nA at ff.

## Cause

The mirror nodes rest near their rails between pulses, so the output transistors sit just at cut-off. At 125 C the 16-fin minimum-length PMOS output device leaked far more than the NMOS sink. Its mirror diode rests only 10 to 20 mV from vdd, set by the leakage of the NMOS that drives it.

## Fix

The PMOS mirror (diode and output) is twice the minimum length, which halved the leakage to 41 nA at ss. The same change on the NMOS mirrors saved little and cost headroom, so it was not kept. The remaining leakage is a constant offset of the lock point and about 0.2 mV of ripple on the 0.9 pF C2 each cycle. The detector bench reports it as leak_na, taken over the quiet half of every reference period, so it includes the slow tails of the mirror nodes as well.

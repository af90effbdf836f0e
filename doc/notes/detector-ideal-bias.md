# Detector gain measured with an ideal bias

The detector's charge sweep fed the gm's input diode from an ideal 6 uA source. The gm's tail is a copy of that current, so the detector gain that sizes the loop missed the spread of the bias cell, which gives 6.04 uA at tt and 6.83 uA at ss.

The sweep now runs the bias cell itself, with its preset string on as in band search and its other outputs loaded by the charge pump's and the filter's diodes, and an ammeter between ibgm and the gm. The gm's output is held at 0.15, 0.30 and 0.45 V in turn. The same run reads vmid, vlo and vhi, which the model bench uses for the Kvco count.

| Corner | ibgm | Kpd, ideal 6 uA | Kpd, bias cell |
|---|---|---|---|
| tt (0.70 V, 25 C) | 6.04 uA | 0.605 uA/rad | 0.609 uA/rad |
| ss (0.665 V, 125 C) | 6.83 uA | 0.609 uA/rad | 0.687 uA/rad |

Both columns come from the detector bench's sweep on the schematic (gm code 4, output at 0.30 V, 5 ps steps, linear range grown from the lock point), run on the same netlists, once with the ideal source put back in place of the bias cell. At ss the gain rises by 13 %, as the bias current does. The model bench takes its gains from the chord through the lock point ± 5 ps of each code and output voltage (0.589 and 0.654 uA/rad for code 4 at 0.30 V at tt and ss, model bench).

# Ring header gate current on the held vctrl

## Symptom

The first leakage run of the standby bench (tt models at 125 C, every block on vctrl or iin held as in standby) found 0.75 nA flowing into the held vctrl at 0.30 V. On the 46 pF of the filter that is 16 V/s, or 1.6 mV in 100 us, over the 1 mV budget of the relock plan. The filter bench, which stands the ring in as a 5 fF capacitor, showed only 0.13 mV.

## Cause

The ring's header is a 450-fin PMOS with its gate on vctrl and its source at vdd. BSIM-CMG models gate tunnelling, and with 0.4 V across the oxide about 1.7 pA a fin flows from the channel into the gate, so into vctrl. Putting every device on vctrl in super cut-off, as the plan does, stops channel leakage but not gate current. Removing the ring from the run took the current at 0.30 V down to -0.03 nA.

## Fix

The header gate now hangs on its own net, vtune. The filter feeds vtune from vctrl through a 16-fin transmission gate that opens with hold, and a 2-fin shunt then holds vtune at the hold buffer's output. In standby the gate current is drawn from the buffer, and both sides of the open switch sit within the buffer's offset of each other. At wake vtune is already at vctrl, so reconnecting it moves no charge worth counting. In normal operation the switch adds 0.47 kohm at tt and 0.69 kohm at ss in series with the header gate (operating points at vctrl 0.30 V), a pole far above the reference. Its thermal noise, taken through a Kvco of 2 GHz/V and high-passed by a 7 MHz loop, is an estimated 0.08 ps rms from 1 to 100 MHz.

The standby bench now gives, at 125 C with each corner's models and supply:

| Corner | vctrl 0.30 V | Worst from 0.20 to 0.40 V | Worst from 0.15 to 0.45 V |
|---|---|---|---|
| tt | -0.18 mV | -0.50 mV (0.40 V) | 2.9 mV (0.15 V) |
| ss | -0.11 mV | -0.33 mV (0.40 V) | |
| ff | -0.30 mV | -0.85 mV (0.40 V) | |

(droop in 100 us, negative falling). Below 0.20 V the hold buffer no longer follows vctrl, so the middle nodes of the T-switches drift off vctrl and leak. Band search leaves vctrl within half a band step of vmid, inside 0.20 to 0.40 V, which is the window the bench reports.

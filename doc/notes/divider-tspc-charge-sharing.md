# Divider counter skipped states at ss

## Symptom

The first TSPC divider, simulated at ss (0.665 V, 125 C) from a 5.4 GHz ring-like clock, divided by 12 or 13 when set to N = 17. The second counter flip-flop's output rose slowly through a phase in which it should have held low, and every prescaler output that was high drooped to about 0.50 V between clock edges.

## Cause

Charge sharing with the nodes inside the transistor stacks, each of which carries the 0.15 fF wire load. In the first stage the clocked PMOS sat at the supply end of the stack. When a data input fell during evaluation, the stack node that had been charged to vdd was connected to the first-stage node, lifted it to about 0.3 V and half-discharged the second stage. In the output stage the clocked NMOS sat at the ground end, so every precharge of the second stage connected a high output to the discharged stack node below it.

## Fix

The clocked PMOS now sits next to the first-stage node and the clocked NMOS next to the output, so each stack node is cut off in the phase where it could disturb the stored level. With that change N = 12, 15 and 17 divided correctly at ss. The finished divider divides by every N from 12 to 18 at every corner.

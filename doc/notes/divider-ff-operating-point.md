# Divider bench found no operating point at ff

## Symptom

At ff (0.735 V, -40 C) the divider bench stopped before its first transient. Gmin stepping and source stepping both failed and every node voltage came back as NaN. The same deck ran at tt and ss.

## Cause

A shunt of 10 Gohm from every node to ground let ngspice find the operating point, while 100 Gohm did not. That points at nodes held only by off transistors, such as the nodes inside the TSPC stacks, whose leakage at -40 C is far too small to define their voltage.

## Fix

The bench starts each transient from zero (uic) instead of an operating point. rstb is low from the start, so every flip-flop is reset within a few picoseconds and the state at the release is the designed one. Every N from 12 to 18 then divided correctly at ff. The PFD and charge pump bench failed the same way at ss and -40 C and starts from zero too, with a few reference periods of settling before its first measured event. A deck that holds the divider, such as the whole loop at ff, may meet the same problem, and can start its transient the same way or set initial conditions on the divider's nodes.

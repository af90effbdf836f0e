# Buffer bench stopped on a time step at ff

## Symptom

At ff (0.735 V, -40 C) the 4.5 GHz run of the buffer bench stopped 10 ps into its transient with "timestep too small" on the branch of the en source, before any input had moved. The 3.0 and 4.0 GHz runs of the same deck finished, and so did every run at tt and ss. A 1 ps print step gave the same stop at 26 ps.

## Cause

The operating point needed dynamic gmin stepping (ngspice reported a singular matrix at an internal node of a driver device), and the transient that starts from it failed at once. The same kit devices at -40 C hold nodes that are defined only by leakage, as the divider bench found at ff.

## Fix

The bench starts each transient from zero (uic). The inputs stay low until 0.2 ns, so the first stages, drivers and clock-tree loads settle to their DC state long before the first edge. Every frequency then ran at tt, ss and ff.

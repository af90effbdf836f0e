# Singular matrix in the ring bench's operating point at ff

At ff the ring bench stopped with "singular matrix" during the dynamic gmin stepping of a transient's initial operating point, for some band codes and vctrl values only (bands 12 to 15 at 0.15 V in one test, band 21 at 0.22 V in a later bench run). ngspice recovered each time, but the warning hides real faults elsewhere, so the bench treats it as a failure.

An off band switch leaves its capacitor's bottom plate with nothing but the switch's leakage to ground, which is almost nothing at -40 C. An initial condition on only four ring nodes also leaves the solver to find the rest of a ring that has no stable DC point. Holding the bottom plates at 0 V and setting all eight ring nodes cleared the warnings in a test of every band code at 0.15 and 0.45 V, but they came back at an inner vctrl.

The bench now starts every transient with UIC from a consistent snapshot of the running ring (ph0 to ph3 high), its supply and internal nodes, the clock buffer and its loads, and the band capacitors' bottom plates at 0 V, so no operating point is solved. The same start is needed in any deck that runs the ring at ff.

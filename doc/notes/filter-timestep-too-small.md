# Hold edge stopped the transient

The first filter run stopped with "timestep too small" a few nanoseconds into the rising edge of hold, and ngspice named a node of the bias core rather than anything near the switch. A later run with a 100 ns maximum step stopped the same way at the falling edge of en.

We took it apart with small decks. A 2-fin inverter driving the gates of two 32-fin NMOS switches, with their channels at 0.3 V, fails on its own at the default reltol of 1e-3 when its input ramps slowly. The same deck passes with a 3-fin or 8-fin inverter, with a 20 ps input edge, with a maximum step of 100 ps, or with reltol at 1e-4. In the full deck a maximum step of 10 ns in place of 100 ns did not help, so it is a Newton convergence problem of the BSIM-CMG devices while a weakly driven node with a large gate load crosses mid-supply, not a lack of resolution.

The hold inverter inside the filter and the en inverter inside the bias now have 4 fins. The benches drive every logic pin like the kit's x1 inverter through 100 ohm with 20 ps edges, and both filter decks and the bias deck run at reltol 1e-4. The loop run holds hold, preset and vsel static, so it does not meet the case.

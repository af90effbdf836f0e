# Whole loop found no operating point

The first runs of the whole transistor loop stopped before the transient began. Gmin stepping and source stepping both failed, and ngspice named a node of the bias core (xbias.na) or the thermal node of a sampler dummy switch as the trouble spot.

The loop holds two circuits with more than one DC solution. The beta multiplier has its zero-current state, and the ring stages are latches when they are not oscillating. The .ic kick on the ring nodes made the ring's solution worse, because the forced levels did not match one consistent latched state.

The loop bench now starts every run from zero. The supply ramps up in 0.5 ns, every control pin that sits high follows the supply, and the transient runs with uic from the filter and ring initial conditions. The bias start-up circuit and the ring then come up as they would on silicon, and the run took 56 s for the first 8 ns at tt.

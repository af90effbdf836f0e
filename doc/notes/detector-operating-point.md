# Detector decks failed to find an operating point

## Symptom

The first detector decks stopped in the DC operating point: gmin and source stepping failed with "singular matrix" at an internal node of a sampler dummy switch, and ngspice's transient operating point later failed as well. A transient that got past it stopped with "timestep too small" at a breakpoint of the reference PWL source.

## Cause

While the pulse is low the hold nodes have no DC path but the leakage of off switches, and the dummy switches, with drain and source on the same node, leave BSIM-CMG internal nodes with almost no conductance. The stopped transient came from two breakpoints closer together than the time step ngspice then tried.

## Fix

The bench starts the transient with uic, which skips the operating point. Every node starts at 0 V, the supplies at their values, and the circuit settles within about 2 ns, before the first reference edge. `.options minbreak=0.1p` merges breakpoints that fall closer than 0.1 ps. Other decks that hold the sampler, the loop top included, may meet the same operating point. The final sampler, whose hold nodes are reset to vss while the pulse is low, was only run with uic.

# KLU stopped on an initial condition

With the ring swapped for its fitted model, the settling run stopped before its first time point with "doAnalyses: out of memory". The log also said that KLU cannot create a matrix element for an .ic.

The deck had just gained initial conditions on the supply and on every control pin held high, so that no pin would ramp. With the transistor ring every band and run pin drives a gate, but the behavioural ring ignores its band pins, so those nodes carried only the voltage source that sets them. KLU cannot add the diagonal element that an .ic on such a node needs, and it reports this as running out of memory. The same message had first looked like a fault of the Verilog-A ring.

The pins are set by their sources from the first time point, so their initial conditions were taken out. The deck keeps .ic only on the filter nodes and on the ring's start-up kick.

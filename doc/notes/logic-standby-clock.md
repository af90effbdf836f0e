# The logic drew more than the standby budget

## Symptom

Once the routed logic's standby power was added to the standby bench, the logic alone drew 217.9 uW at tt, more than twice the standby limit of 100 uW, against 16.6 uW for every analog block together. That figure came from a flow run before the fix, a gate-level simulation of its routed netlist in Icarus in standby over 1024 reference cycles, and openroad's power report at the kit's TT library: sequential 120.8 uW, clock tree 95.1 uW, combinational 2.0 uW. Only 20 of the 277 flip-flops toggled (the window and timer counters), and 194 combinational outputs, all in their increment and compare logic.

## Cause

Two causes, one in the design and one in the measurement.

refb kept clocking every flip-flop through its whole tree in standby. A holding flip-flop draws about 0.3 uW at 250 MHz from its clock pin alone (a transistor run of one kit flip-flop with its data held gave 1.25 fJ a cycle, which matches the Liberty), and the tree's buffers add as much again.

The power run also counted the div domain at 800 MHz, so the design's own standby figure before the fix was about 138 uW, still above the limit. div is static in standby, because the divider is held in reset, and the simulation shows it so, but openroad takes a clock that has no transitions in the VCD at its SDC period. The instance report put about 80 uW on the div counters and their tree.

## Fix

The logic gates refb with the kit's clock gate (ICGx1) once the standby outputs are set. Only the reset synchroniser and the control register (the standby and manual bits and the write-error flag) stay on the free-running refb, so that a write can clear standby. The gate closes on the refb edge after the one that sets the standby outputs, and a write that clears the standby bit opens it again before the next edge, so wake starts on the same edge as before. In simulation the gate is a latch and an AND gate. The logic bench (329 checks), the reset test and the model bench at tt (relock 0.88 ps, cold start 6.41 us, as before) gave the same results.

The power run deletes the div clock after it reads the VCD, and the bench checks in the VCD that div is held low throughout.

The standby bench at tt then gave 12.5 uW for the logic (10.6 uW of it in the free-running part of the clock tree) and 29.1 uW in all (`signoff sim signoff/tether.toml standby --corner tt`, on the routed logic of the flow run before the commit that added this note).

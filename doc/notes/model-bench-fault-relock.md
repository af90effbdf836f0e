# gm-tail fault missed because the model bench stopped

In the sign-off run on commit 76ef629 the planted gm-tail fault (half the gm tail's fins) was not caught. With half the detector gain the model bench at tt printed bandwidth_low = 3.76 MHz, below the 4 MHz row, but its behavioural relock run then raised "relock: the logic never entered standby", and the bench exited 1. A bench that exits 1 voids every figure it printed, so signoff saw no value for bandwidth_low at tt and reported that no item went from pass to fail. Before the ring was split the same fault gave a value at every corner.

With half the gain the loop locks later than the relock run's schedule expects, so its standby request does not lead to standby within the run. That is a result about the loop, not a failure of the simulation. The behavioural model now raises LoopOutcome, a kind of ModelError, when the logic does not lock, never enters standby or is never released, and the model bench then prints why and leaves the fit's figures standing. The relock row gets no value and fails, as it should. A broken simulation still fails the bench.

A scratch copy with the fault patch applied, run with `signoff sim signoff/tether.toml model --corner tt` on commit ba8abb3, gave bandwidth_low 3.76 MHz (missed), no relock figure, and exit 0.

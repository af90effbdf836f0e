# The count of unconstrained endpoints missed output ports

## Symptom

The flow bench's timing script first counted the timer's own endpoints (`sta::endpoints`) whose setup and hold slack were both infinite. To see that the count could fail, we timed the routed logic of a flow run with a copy of the SDC that had no `set_output_delay`. It still counted 0 unconstrained endpoints, although every one of the 35 output ports then had no constraint.

The first version also counted 56 outputs of cells that drive nothing (the unused sum of half adders and the clock tree's dummy loads) as unconstrained endpoints.

## Cause

OpenSTA's endpoint list leaves out an output port that has no output delay, so a missing constraint on an output is never seen there. Cell outputs with no load end no path, so they are no endpoints of a check.

## Fix

The script now takes, each pin once, the timer's endpoints, every register's data and asynchronous pins, and every output port. Cell outputs with no load are counted apart as dangling, and pins driven by a tie cell as tied. With the SDC as committed the count is 0; with the output delays removed it is 35, one for each output port.

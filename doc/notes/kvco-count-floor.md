# A ring that does not tune passed the Kvco count

## Cause

The sequencer took any Kvco difference above zero as a tuning ring. Each of the two Kvco windows may count one edge more or less than the ring made, so a ring that does not tune at all shows a difference of -2 to 2 half periods, and which one depends only on where the windows fall against div. When the first search step grew to PRESET_SETTLE cycles (the note on the first search count), the logic bench's case with a ring that does not tune counted a difference of 1 instead of 0. The sequencer went on to Acquire with gm code 7 instead of raising cal_fail, and the case failed 3 checks (`signoff sim signoff/tether.toml logic` on the logic of that change before this fix).

## Fix

A difference up to KVCO_FLOOR = 2 half periods now counts as no Kvco and ends in cal_fail. Counts from a tuning ring lie far above it: the logic bench's cases count 24 to 35, and the model's cold start at ss on the case fit counted 27 before this change and 26 after it. The case now accepts a stored Kvco count of up to 2.

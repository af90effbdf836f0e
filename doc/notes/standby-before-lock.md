# Standby before lock woke into a loop that could not pull in

## Cause

The sequencer chose its exit from standby by the calibrated flag alone. That flag is set at the end of the Kvco count and by a manual write, so a standby set in Preset or Acquire also ended in Wake, where the helper's pump stays off. The ring then restarts at whatever vctrl the preset or the helper had reached, which can be half a band step or more from the target, far outside what the sampling loop pulls in alone. After 500 reference cycles (2 us) wake_fail rose and a full band search followed, which overwrote a band written with the manual bit set (the design review, G3).

## Fix

The sequencer now records whether standby was entered in Locked. Only such a standby ends in Wake, with the same entry and exit timing as before. A standby entered in any other calibrated state, Wake included, resumes at Preset, which presets the filter to vmid for PRESET_SETTLE cycles, and then Acquire with the helper on. The band, the gm code, the manual bit and the record of a neighbour already tried are kept, so a manual band survives. A standby entered during band search still restarts the search.

The gm output falls from the Acquire boost code to the calibrated code on the edge that enters standby, while the gm is already off. The logic bench's rule that codes stay frozen in standby therefore takes the gm code from the first standby cycle.

## Cases

The logic bench has five new cases. In each the target sits halfway between two bands, so the ring at vmid is 1.5 % off, and the standby is set 40 cycles into Preset or 4 cycles into Acquire with the helper on. Each must end locked on the band it had when parked, through Preset and Acquire with the helper on for two windows, with no Wake, no search, no wake_fail and no cal_fail for 600 cycles after lock. The Wake case parks a locked loop, moves vctrl 60 mV so that the wake cannot relock, and parks it again during Wake.

The same bench was run against the logic of commit f478840 and of commit 9c32ca4 (`signoff sim signoff/tether.toml logic`, Verilator, behavioural loop).

| Case | Failed checks, f478840 | Failed checks, 9c32ca4 |
|---|---|---|
| standby in Preset, manual clear | 4 | 0 |
| standby in Acquire, manual clear | 5 | 0 |
| standby in Preset, manual set | 5 | 0 |
| standby in Acquire, manual set | 6 | 0 |
| standby in Wake | 3 | 0 |

On f478840 every case went to Wake, raised wake_fail and searched again, and both manual cases ended on band 14 instead of the written band 15. One failed check in three of the cases is the first count after a preset, described in the note on the first search count.

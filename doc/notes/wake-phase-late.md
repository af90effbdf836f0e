# Ring late after stop and release

The model bench stops the transistor ring (run low) at four instants spread over one stage, an eighth of a ring period, and releases it one reference cycle later. Against a twin ring that runs on, the released ring came back 10, 18, 26 and 34 ps late at tt and 4.0 GHz (band 8). The plan expected the stop to keep the phase within one stage either way (about ±16 ps).

A stage that is switching when run falls does not finish its edge, and the cross-coupled pair of each stage latches the state it had at the last completed edge. The ring therefore restarts from the start of the stage it was in, and loses the part of the stage that had already passed. The error is one-sided, from a few ps up to a whole stage (31 ps at 4.0 GHz), plus the restart delay of the first stage, and it grows in steps of the stop instant as the samples show.

Nothing in the ring is changed for this. The relock run takes the worst of the four samples as its start error (wake_error_s). Releasing the ring half a stage earlier than it was stopped, relative to the reference edge, would centre the error on zero. That is a change to the logic's release timing, and is listed for the standby controller.

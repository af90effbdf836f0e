# Ring late after stop and release

The model bench stops the transistor ring (run low) at three instants spread over one stage, an eighth of a ring period, and releases it one reference cycle later. A twin ring that runs on gives the continuation. At 4.0 GHz the released ring always came back late, never early:

| Corner | Band | Stop at 0 ps | Stop at 10.4 ps | Stop at 20.8 ps |
|---|---|---|---|---|
| tt | 9 | 36.6 ps | 15.5 ps | 25.8 ps |
| ss | 2 | 30.7 ps | 9.6 ps | 20.0 ps |
| ff | 21 | 13.8 ps | 24.2 ps | 34.6 ps |

The plan expected the stop to keep the phase within one stage either way (about ±16 ps). A stage that is switching when run falls does not finish its edge, and the cross-coupled pair of each stage holds the state of the last completed edge. The ring then restarts from the start of the stage it was in and loses the part of the stage that had already passed, so the error grows with the stop instant and drops by a stage (31 ps) where the next edge completes, as the three samples do. Added to the restart delay of the first stage, the error runs from about 5 ps to about 37 ps.

Nothing in the ring is changed for this. The fit takes the worst of the three samples as wake_error_s, with its sign, and the relock run starts from it. Releasing the ring about half a stage (16 ps) earlier than it was stopped, relative to the reference edge, would centre the error on zero. That is a change to the release timing of the standby controller.

# Hold capacitor too large to track in a pulse

## Symptom

With 30 fF hold capacitors on 40-fin transmission gates, driven straight from the ring stand-in (200 ohm), the sampled difference rose at about 40 % of the ring's slope during the pulse, and the charge per cycle was a rounded curve with a gain that followed the ring's swing rather than the tail current. A two-stage inverter buffer ahead of 32-fin switches still gave a 15 ps time constant, because charging 30 fF by 0.45 V within 20 ps takes about 0.7 mA.

## Cause

The time constant is the source resistance plus the switch against the hold capacitor. The ring's own output resistance is likely several kilohm (a 31 ps stage delay at 4 GHz on some 10 fF of node capacitance, estimated by hand), and a 30 fF capacitor connected once a cycle would also pull its nodes towards the held level, a phase kick at the reference rate.

## Fix

The sampler now buffers each input: a 6 fF coupling capacitor into a self-biased 4-fin inverter (200 kohm feedback), then a 24-fin inverter that drives the switch. The ring sees about 1.5 fF (6 fF in series with the inverter input) and no kickback, and the gm sees a rail-to-rail copy of the ring, so it switches fully within a few picoseconds of each crossing. The hold capacitors are 10 fF, which with 24 + 24 fin switches and the driver gives about 6 ps by hand. kT/C noise on 10 fF is 0.6 mV, against a sampled slope of tens of millivolts a picosecond. The plan's 30 fF was not kept. Both references put a buffer between oscillator and sampler (Ultra-Low-Jitter, mmW-Band Frequency Synthesizers Based on a Cascaded Architecture, 4.4.1; Circuits, Architectures and Antenna Design for 5G Wireless Transceivers, 3.4.2).

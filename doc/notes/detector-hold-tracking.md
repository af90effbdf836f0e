# Hold capacitor too large to track in a pulse

## Symptom

With 30 fF hold capacitors on 40-fin transmission gates, driven straight from the ring stand-in (200 ohm), the sampled difference rose at about 40 % of the ring's slope during the pulse, and the charge per cycle was a rounded curve with a gain that followed the ring's swing rather than the tail current. A two-stage inverter buffer ahead of 32-fin switches still gave a 15 ps time constant, because charging 30 fF by 0.45 V within 20 ps takes about 0.7 mA.

## Cause

The time constant is the source resistance and the switch against the hold capacitor, about 10 ps with 200 ohm and 40-fin gates, and the switches only reach full drive late in the pulse because the pulse edges slow down under their gate load. The gm therefore saw the ring through a filter about as slow as half the pulse. The same capacitor, switched onto the ring once a cycle, also pulls the ring nodes towards the level it holds.

## Fix

The sampler now buffers each input: a 6 fF coupling capacitor into a self-biased 4-fin inverter (200 kohm feedback), then a 24-fin inverter that drives the switch. The ring sees about 1.5 fF (6 fF in series with the inverter input) and the hold capacitor no longer reaches it, and the gm sees a rail-to-rail copy of the ring, so the pair switches fully soon after each crossing. The hold capacitors are 10 fF, which with 24 + 24 fin switches and the driver gives about 6 ps by hand. kT/C noise on 10 fF is 0.6 mV, against a sampled slope of tens of millivolts a picosecond. The 30 fF of the architecture (Blocks) was not kept. Both references put a buffer between oscillator and sampler (Ultra-Low-Jitter, mmW-Band Frequency Synthesizers Based on a Cascaded Architecture, 4.4.1; Circuits, Architectures and Antenna Design for 5G Wireless Transceivers, 3.4.2).

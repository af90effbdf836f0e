# Ring decks stopped on vctrl at their largest step

## Symptom

The transient decks that hold the transistor ring with the loop's loads stopped on "timestep too small ... trouble with node vctrl" and were run again at 0.6 of their largest step. At tt the ring bench's sweep lost bands 14 to 31 (largest steps of 9.3 to 15.3 ps, a 35th of each band's fastest period) while bands 0 to 13 (4.3 to 8.9 ps) ran through. The stops came at any time in the transient, not at the vctrl steps of the PWL.

## What we tried

The smallest deck that stops is one job of the sweep: band 16 from the bench's own deck, 6.7 ns at a 10 ps largest step, trap, from the bench's snapshot with uic. It stops at 0.58 ns and takes about 2 s, so each change below was run on it, and the promising ones on bands 14 to 31 (every third band) of the full deck.

| Change | Result |
| --- | --- |
| Largest step 9 ps, 8 ps, 6 ps | stops at 9 ps, runs at 8 and 6 ps |
| Gear in place of trap, or trap damped (xmu 0.4) | stops |
| vctrl source resistor 1 ohm in place of 1 kohm | stops |
| 100 fF or 1 pF from vctrl to ground | stops |
| Band switches replaced by 300 ohm (on) and 1 Gohm (off) | stops |
| Dummy devices with drain tied to source removed | stops, earlier |
| Start from zero in place of the snapshot | runs at band 16 |
| Sampler inputs started at their trip point | stops |
| Bare ring, or the ring with only the clock buffer, the ringload or the gate loads | runs at 10 and 15 ps |
| Ring with only the sampler | stops at 10 and 15 ps |
| Full deck without the sampler | runs |
| Sampler alone, inputs from ideal 340 ps pulses | runs at 10, 15 and 20 ps |
| 5 fF on the sampler's drive nodes | runs at 10 and 15 ps, and 0 of 7 full-deck bands stop (none: 7 of 7, 1 fF: 5, 2 fF: 4); at ff band 31 still stops |
| 5 fF on the sampler's first-stage outputs | runs at 10 ps, stops at 15 ps |
| Restart from every node voltage at the last good point | runs at 15, 1 and 0.1 ps |
| itl4 100, gmin 1e-10, abstol and vntol, chgtol, trtol 1, rshunt 1e12, reltol 3e-4 or 5e-4 | stops |
| reltol 1e-4 | 0 of 7 bands stop, at twice the CPU of the 0.6 retry |

## Cause

The stops need the sampler, and they come in the steps just after its drive nodes (drivep, driven) have swung 0.4 to 0.5 V inside a single step. With the pulse off, each drive node is a 24-fin inverter pair whose output carries only the drains of the off sampling switches and 0.15 fF of wire. The ASAP7 cards carry no junction or fringe capacitance, so this is about 1.2 fF of overlap against a few hundred ohms, a time constant of a few tenths of a picosecond. In trap these nodes ring by a few millivolts from step to step. Because a restart from the same voltages runs through, the collapse comes from the integration history that such a step leaves, not from the circuit's state. ngspice then cuts the step down to 1e-22 s, where the matrix is too badly conditioned to converge. vctrl is named only because it is the first node after the sources' own nodes in the matrix order, and ngspice reports the first node that fails its test.

The step at which the stops begin follows the device speed. Single runs of the loaded deck stopped from 9.3 ps at tt, from 5.6 ps at ff (the quad bench's Gear runs; trap at 6.5 ps) and from 14 ps at ss, and ran through at 8.9, 4.4 and 11 ps.

## Fix

Every deck that carries the loop's loads now takes its largest step as the smaller of its own (a 35th of the fastest period in the ring bench and the fit, a 50th in the quad bench and the wake runs) and a ceiling for the corner: 7.5 ps at tt, 4.5 ps at ff and 10 ps at ss (ring.LOADED_MAX_STEP). The retry at 0.6 and 0.35 of the step stays as the fall-back. We did not add capacitance to the drive nodes, because it would slow the edge that the sampling switches pass onto the hold capacitors, and 5 fF was not enough at ff.

## Figures

At tt the ring bench (signoff sim, ring, tt) ran without a stop. Its CPU was 498 s before the change and 355 s and 345 s in two runs after it. Bands 10 to 31 now run at steps between those of the first try and the retry, so their frequencies moved by at most 0.15 % (band 13 at 0.15 V), and bands 0 to 9, the 4.0 GHz band, the power (1.787 mW) and the quadrature error (0.270 degrees) are unchanged.

# Ring decks stopped on vctrl at their largest step

## Symptom

The transient decks that hold the transistor ring with the loop's loads stopped on "timestep too small ... trouble with node vctrl" and were run again at 0.6 of their largest step. At tt the ring bench's sweep lost bands 14 to 31 (largest steps of 9.3 to 15.3 ps, a 35th of each band's fastest period) while bands 0 to 13 (4.3 to 8.9 ps) ran through. The stops came at any time in the transient, not at the vctrl steps of the PWL.

## What we tried

The smallest deck that stops is one job of the sweep: band 16 from the bench's own deck, 6.7 ns at a 10 ps largest step, trap, from the bench's snapshot with uic. It stops at 0.58 ns and takes about 2 s, so each change below was run on it. Rows marked (sampler) used the same job with the sampler as the only load, and rows marked (7 bands) ran bands 14 to 31, every third band and 31, on the full deck.

| Change | Result |
| --- | --- |
| Largest step 9 ps, 8 ps, 6 ps | stops at 9 ps, runs at 8 and 6 ps |
| Gear in place of trap, or trap damped with xmu 0.4 (7 bands) | 6 of 7 stop |
| vctrl source resistor 1 ohm in place of 1 kohm | stops |
| 100 fF or 1 pF from vctrl to ground | stops |
| Band switches replaced by 300 ohm (on) and 1 Gohm (off) | stops |
| Dummy devices with drain tied to source removed | stops, earlier |
| Start from zero in place of the snapshot | runs at band 16 |
| Sampler inputs started at their trip point (sampler) | stops |
| Bare ring, or the ring with only the clock buffer, the ringload or the gate loads | runs at 10 and 15 ps |
| Ring with only the sampler | stops at 10 and 15 ps |
| Full deck without the sampler | runs |
| Sampler alone, inputs from ideal 340 ps pulses, no ring | runs at 10, 15 and 20 ps |
| 5 fF on the sampler's drive nodes (sampler) | runs at 10 and 15 ps |
| 0, 1, 2 or 5 fF on the drive nodes (7 bands) | 7, 5, 4 and 0 of 7 stop; at ff, 5 fF still stops band 31 at 12 ps |
| 5 fF on the sampler's first-stage outputs (sampler) | runs at 10 ps, stops at 15 ps |
| Restart from every node voltage at the last good point (sampler) | runs at 15, 1 and 0.1 ps |
| itl4 100, gmin 1e-10, abstol and vntol, chgtol or trtol 1 (sampler) | stops |
| rshunt 1e12, reltol 3e-4 or reltol 5e-4 (7 bands) | stops |
| reltol 1e-4 (7 bands) | 0 of 7 stop, at twice the CPU of the retry at 0.6 of the step |

## Cause

The stops need the sampler, and they come in the steps just after its drive nodes (drivep, driven) have swung 0.4 to 0.5 V inside a single step. With the pulse off, each drive node is a 24-fin inverter pair whose output carries only the drains of the off sampling switches and 0.15 fF of wire. The ASAP7 cards set no fringe capacitance (cfs = cfd = 0) and no junction areas, so by our estimate the node holds about 1.2 fF of overlap and wire against a few hundred ohms, a time constant of a few tenths of a picosecond. In trap these nodes ring by a few millivolts from step to step. Because a restart from the same voltages runs through, the collapse comes from the integration history that such a step leaves, not from the circuit's state. ngspice then cuts the step to its minimum, about 1e-22 s, without converging, either through Newton failures of 100 iterations at every step or through "singular matrix" on internal nodes of the drain-tied dummy devices as the step nears the minimum. vctrl is named only because it is the first node after the sources' own nodes in the matrix order, and ngspice reports the first node that fails its test.

The step at which the stops begin follows the device speed. In the ring bench's sweep, which steps a 35th of each band's fastest period, every band above a clear step stopped and none below it: from 5.5 ps at ff (5.3 ps ran), 9.3 ps at tt (8.9 ps ran) and 19.7 ps at ss (19.0 ps ran). The quad bench's Gear decks, which hold the whole divider and slip detector, stop lower at ff. Its long calibration run stopped at 4.0 and 4.5 ps and ran at 3.5 ps, while its draws ran through at 4.4 ps.

## Fix

Every deck that carries the loop's loads now takes its largest step as the smaller of its own (a 35th of the fastest period in the ring bench and the fit, a 50th in the quad bench and the wake runs) and a ceiling for the corner, about a sixth below the sweep's stops: 4.5 ps at ff, 7.5 ps at tt and 16 ps at ss (ring.LOADED_MAX_STEP). The retry at 0.6 and 0.35 of the step stays as the fall-back, and the quad bench's tuning runs at ff still take it. We did not add capacitance to the drive nodes, because it would slow the edge that the sampling switches pass onto the hold capacitors, and 5 fF was not enough at ff.

## Figures

At tt the ring bench (signoff sim, ring, tt) ran without a stop. Its CPU was 498 s before the change and 345 s, 355 s and 391 s in three runs after it. Bands 10 to 31 now run at steps between those of the first try and the retry, so their frequencies moved by at most 0.15 % (band 13 at 0.15 V), and bands 0 to 9, the 4.0 GHz band, the power (1.787 mW) and the quadrature error (0.270 degrees) are unchanged.

| Run | Before | After |
| --- | --- | --- |
| ring, tt | 498 s, 18 of 32 sweep runs retried | 345 to 391 s, none |
| ring, ss | 317 s, 11 of 32 retried | 288 s, none |
| ring, ff | 426 s, 20 of 32 retried, and the calibration and fine runs | 390 s, none |
| quad, ff | 404 s, calibration and band runs retried | 426 s, the same two retried |
| model, tt | 596 s, 3 of 6 fit_inner runs retried | 593 s, none |
| model, ff | 744 s, fit_outer, fit_inner and fit_4g retried | 725 s, none |

The quad run before the change is the one with the ceiling at tt only, which left every step of the quad bench at ff as it was.

The quad bench at ff lost 22 s because its tuning runs now fail later at 4.5 ps and retry at 2.7 ps. Its nominal and draw runs, which give its figures, ran at 4.4 ps before and after.

At ss and ff the sweep's frequencies moved by at most 0.18 % and 0.13 %. The Kvco at 4.0 GHz at ff moved from -1.901 to -1.848 GHz/V, although no point of its fine run moved by more than 0.03 %. It is the slope between points 20 mV apart, which differ by about 38 MHz, so a shift of 0.8 MHz in one of them moves it by 2 %. The fine run at ff stepped 4.1 ps before (a retry) and 4.5 ps after. The model bench's fit shows the same at ff more strongly. Its Kvco at 4.0 GHz went from -2.225 to -1.783 GHz/V because 4.0 GHz lay just above the fine point at 0.299 V before (4.0011 GHz) and just below it after (3.9989 GHz), so the slope came from the chord on the other side of that point, and the chords there differ by a fifth. kvco_at takes the chord that holds the target, so it jumps wherever the target crosses a point. At tt the model bench's Kvco at 4.0 GHz moved by 1.1 % and its bandwidths by less than 0.4 %, but the calibrated Kvco count went from 32 to 31, and with it the behavioural cold start went from 6.22 to 6.97 us. At ff, in the same run as the Kvco jump, the loop's bandwidth and peaking figures moved by less than 1 %, the wake error by 4 %, the total jitter estimate by 0.8 % and its shares by up to 12 %.

## Repeated stop time

The first model bench run at ff with the ceiling failed in the fit with "t is not strictly increasing". Its 18 ns tuning run at 4.5 ps had ended on a step shorter than the printed precision of wrdata (seven digits), so the stop time was written twice. spice.read_wrdata now keeps only the later of two rows at one printed time. Any run can end this way, so the earlier runs were lucky rather than safe.

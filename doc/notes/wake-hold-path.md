# Wake error with the ring on its hold path

The stop-and-release runs of the model bench now give each ring its header gate (vtune) from a filter cell of its own, with a bias cell for ibhold, wired as in the loop. The gm and charge pump outputs on iin are off. hold rises on the edge where run falls and falls on the edge where run rises, since the logic registers both on one refb edge. The filter and bias start at their operating point in lock, found by a short operating-point run with vctrl held at the lock level. The free ring that gives the continuation has the same path with hold low throughout, so both rings see the same filter impedance before the stop.

## Results

The before figures are the bench as it was (vtune from an ideal source through 1 kohm), rerun alone at the model bench's lock point on commit f478840. They agree with the last CI run in the README's results (36.5, 36.1 and 31.5 ps). The after figures are the hold path, run alone at the same points with the deck of commit 7e944ec. Their waveforms were read with the measurement as committed, which changed after the runs while the deck did not. A run of the committed bench at tt from start to end gave the same three figures in 156 s of CPU. Band and vctrl are band_4g and vctrl_4g of the model bench's fit on c9b0ce4; the ring has not changed since. All figures come from the schematic, positive means the released ring is late.

| Corner | Band, vctrl | Before: three stops, worst | After: three stops, worst | CPU before, after |
|---|---|---|---|---|
| tt | 8, 0.2988 V | 36.55, 15.77, 26.13 ps; 36.55 ps | 8.16, 18.59, 28.96 ps; 28.96 ps | 180 s, 142 s |
| ss | 2, 0.2259 V | 36.09, 15.27, 25.65 ps; 36.09 ps | 7.94, 18.37, 28.78 ps; 28.78 ps | 111 s, 152 s |
| ff | 20, 0.2990 V | 10.62, 21.07, 31.46 ps; 31.46 ps | 14.28, 24.74, 3.89 ps; 24.74 ps | 126 s, 171 s |

The deck grows from about 2,000 to about 2,200 transistors and now runs 9.5 ns instead of 8.5 ns. The CPU figures come from runs on a machine shared with other simulations and scatter by a third: the hold-path deck at tt took 177 s for 8.5 ns in one run and 142 s for 9.5 ns in another. They show no more than the rise of about a fifth that a tenth more transistors and a ninth longer run would give, about 3 CPU-minutes a corner.

The worst of three fell by 6 to 8 ps, but most of that is where the three stop instants fall in a stage. The error grows one for one with the stop instant and drops by a stage (31.2 ps) where the next edge completes. Each run's start moves the ring's phase at the fixed stop instants, so the samples land on other parts of that sawtooth. Taken against the stop's position in its stage, the three samples of each run agree within 0.05 ps, and with the hold path the whole sawtooth sits 3.4 ps earlier at tt, 2.3 ps at ss and 2.9 ps at ff. Of that, 0.3, 0.9 and 0.1 ps come from the new way of taking the error (below), measured by applying it to the before runs' waveforms. The largest error over a whole stage is therefore still about a stage late, a little under what the ideal source gave.

## The header's kicks and the buffer

At stop the header lifts the held vtune by about 10 mV. The hold buffer pulls it back through its 2-fin switch with a time constant of about 3 ns, so at the end of the one-cycle hold vtune is still 3.2 to 3.5 mV above the free ring's at tt and ss and 1.6 to 1.8 mV at ff. The buffer's own offset at lock is -1.5 mV at tt, -0.5 mV at ss and -1.0 mV at ff (operating point, hbuf less vctrl). In a standby of 100 us vtune would settle on that offset, so the run's one-cycle hold releases from a level a few mV higher than a real standby does.

At release the header pulls vtune about 5 mV down, and the 16-fin switch shares that with C3. Over the window the released ring's vtune sits 0.86 mV (tt), 0.62 mV (ss) and 0.92 mV (ff) below the free ring's, so the released ring runs a few hundred ppm fast and its error falls by about 0.1 ps a cycle. It is still falling 3.4 ns after release at every corner, because the step relaxes through R3 and C2. The figure the relock run starts from is taken at the window's end and leaves this tail out. A relock run that carries the step on vtune at wake, rather than the phase alone, would take it in.

## Design failures met on the way

The first run at tt, with the filter precharged but nothing else changed, failed with "released ring still drifts 3.38 ps over its window". The header's start-up kick lifted vtune by about 200 mV in the first 0.2 ns and left vctrl 33 mV high at 0.4 ns, and through the filter that charge took the whole run to leave. The free ring's period moved from 255.9 to 250.0 ps, and a released ring compared with the free ring one hold earlier then drifts by the free ring's own change. A 10 ohm switch now holds vtune at the lock level for the first 1 ns, which takes the kick before it reaches C2, and then opens. After it opens the free ring's vtune still moves by 0.3 to 0.9 mV over the run, so the error is now taken against the phase that the free ring made between stop and release, at the same instant, rather than against its edges one hold earlier. For a free ring of constant period the two are the same.

The second set of runs, with the error window from 1.0 to 2.5 ns after release, failed at ff with "released ring still drifts 0.65 ps over its window": the ring stopped at 20.8 ps came back 5 ps late and ran fast after release, as described above. The window now runs from 2.0 to 3.5 ns after release. With the comparison at the same instant the drift stays at 0.1 ps a cycle at every corner and no affordable window ends it, so the error is now read off a straight line through the window's errors at its end. A ring fails when its errors stray from that line by more than a tenth of the error (at least 0.5 ps) or when it runs more than 1 % away from the free ring. The release step moves it by a few hundred ppm, and one band code near 4.0 GHz moves it by 2.8 % or more in the model bench's fits.

## A longer hold

A run at tt with a hold of three reference cycles (12 ns, 281 s of CPU) lets the held vtune settle. At release it sat 1.05 mV below the free ring's, against 3.3 mV above it after one cycle, and the released ring ran 1.13 mV low over the window. The three stops gave 7.13, 17.57 and 27.94 ps, and the sawtooth sat another 1.0 ps earlier than with the one-cycle hold. A real standby of 100 us is closer to this case, so the bench's one-cycle hold reads the ring about 1 ps late at tt. The bench keeps one cycle, since three nearly double its CPU.

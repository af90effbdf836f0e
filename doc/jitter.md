# Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so tether-clock's random jitter is an estimate from the ring's impulse sensitivity function (ISF) and from device noise found with `.noise`. The model bench prints it as model.rj_ps, the figure that the jitter row judges (at most 5 ps rms from 1 to 100 MHz at 4.0 GHz, stretch 4 ps), together with each source's share. `make budget CORNER=tt` runs the same estimate on a stored fit. The math is in model/budget.py and the runs in benches/jitter.py.

The loop is taken at N = 16 in the band and at the vctrl where the fit puts 4.0 GHz, with the gm code that the logic sets from its Kvco count (GM_TARGET / D) and the Kpd that the fit measured for that code at that output voltage. The filter is the netlisted one at the corner's rscale and cscale.

## Ring

The transistor ring runs with its clock buffer, clock-tree loads and node loads as in the ring bench, under trap at 100 steps a cycle. At tt that gave the ISF's rms within 0.1 % and its cycle mean within 1.5 % of a run at 200 steps, for half the CPU. A reference run without kicks settles for 1 ns and gives the ring's own period. A second run then injects 24 charge kicks of 1 fC (2 ps triangles) into ph0, spaced 1.5 cycles and a twenty-fourth apart on that period, so that they fall at evenly spread phases of the cycle. The phase offset between the two runs is read from all eight differential crossings (ph_k - ph_k+4, both edges) over the last full cycle before each kick, and each kick's phase shift is the step in that offset. The ISF is the shift per unit of charge, h(x) = delta phi / delta q in rad/C. The offset settles within half a cycle after a kick. Eight more kicks of 0.5 and 2 fC at four phases check that the shift scales with the charge. The bench fails when they depart from the 1 fC kicks by more than 10 % of the largest shift.

We kick one node. The four stages are the same devices, so at any instant the ring's state seen from ph_k is the state seen from ph0 k eighths of a cycle earlier, and ph_k+4 is the complement of ph_k. Each node's ISF and its cyclostationary noise are then ph0's shifted by k eighths, and the eight nodes add eight equal, uncorrelated contributions. The nodes' loads are not quite equal (3 fF for the sampler on ph0 and ph4, 1 fF on ph2 and ph6, the clock buffer's inputs on the odd nodes), which moves a node's share by the square of its capacitance ratio. These loads are a few femtofarads on nodes that carry the band bank and the stage devices, so the error stays within some ten percent of the ring's share (the ph1 run below predates the segmented bank, which took away the 6 fF fixed capacitor). A design run at tt outside CI (ring_isf and ring_noise of benches/jitter.py with the odd, clock-buffer node ph1 in place of ph0, commit b071d67) gave ph0's ISF shifted by one eighth of a cycle, an ISF rms 0.9 % lower and a mean of h^2 S 2.0 % lower than ph0's.

For the device noise, the reference run's voltages of ph0 to ph7 and of the ring supply (vring) at each of the 24 kick phases are held by DC sources, and `.noise` from 100 Hz to 10 GHz, five points a decade, gives the short-circuit noise current into ph0 (S_i(x) in A^2/Hz). The kit's devices carry 1/f noise in `.noise`, so each point's density has a white floor and a 1/f part. With the white part taken at 1 GHz and the excess at lower frequencies as noise that changes slowly against the cycle, the free ring's phase noise is

    S_phi(f) = 8 (<h^2 S_white> + <h sqrt(S_slow(f))>^2) / (2 pi f)^2

where <> is the mean over the cycle. White noise thus enters through the ISF's rms and the 1/f part through the ISF's mean, which is about a seventh of the rms at tt. The current that the header and floor devices put into vring is referred to vctrl through the header's transconductance with its whole spectrum, 1/f part included, and enters through Kvco like the filter's noise. In the tt run on commit 1e7317a the free ring's estimate is -90.7 dBc/Hz at 1 MHz, of which the header is under 7 %.

The bench prints three 1/f corners, each the frequency where a density reaches twice its level at 1 GHz, which for a density W (1 + fc / f) is fc. The ring's corner is read on the cycle mean of the noise into ph0, the header's on the cycle mean of the supply noise referred to vctrl. The 1/f^3 corner of the free ring's phase noise, header included, is read on f^2 S_phi, which is flat where S_phi falls as 1/f^2. The points near the rails, where the stage devices carry little current, have little 1/f noise, so the ring's corner on the cycle mean lies under the 1 MHz of a single saturated device. The ISF's small mean puts the 1/f^3 corner more than a decade under the ring's corner, at 4 to 14 kHz over the corners, so at 1 MHz, where the jitter band starts, the 1/f part is about 1 % of the free ring's phase noise.

## Detector, filter and bias

The sampler is held tracking (pulse high) with its inputs at the ring's mid level. Its differential output noise is integrated from 1 MHz to 100 GHz, referred to its input by its gain at 4 GHz, and turned into a timing error through the slope of ph0 - ph4 at its crossing. Each reference cycle takes one independent sample, so the phase noise at the detector is 2 sigma_phi^2 / f_ref. The gm's output noise current is found with its output held at vctrl, balanced and switched to either side, and gated by the pulse's duty cycle (tau_p / Tref). Its own devices take the worst of the three states, and the density is taken at its highest in the band, the 1 MHz end, so the gm's 1/f noise enters at its 1 MHz level and is held flat to 100 MHz, which overstates it above 1 MHz. The bias cell's share takes the balanced state, because its noise hardly moves within a pulse and in lock the pair spends as long on either side. Both are referred to ring phase through Kpd.

The filter is run with hold and preset low, the bias's preset string off, and iin held at vctrl through 1 Tohm without noise. `.noise` gives the voltage on the ring's header gate (vtune) at each offset, 1/f part included, and splits it into the filter's devices and the bias cell's. R1 and R3 give nearly all of it.

## Shaping and integration

With G the open-loop gain of model/loop.py (sampling delay included), noise referred to the detector input reaches the output through H = G / (1 + G), and the free ring's noise and the control voltage's noise through 1 - H = 1 / (1 + G). The jitter of each source is

    rj = sqrt(2 * integral of L(f) df from 1 to 100 MHz) / (2 pi f0),   L = S_phi / 2

and the sources add in power.

## Results

Every figure below is an estimate from the ring's ISF and device noise on the schematics, none from a layout. They come from the model bench at each corner in the sign-off run of .ci/run on commit 1e7317a. The CPU time is that of the estimate within the model bench, on one core of the slowest machine met so far. `make budget` on the stored fits in tests/cases/budget_CORNER.json, written from that bench's fits, gives the same figures, and gave them again at every corner on commit 4e9a51d, whose ring sweep starts at 100 Hz.

| Corner | Band, vctrl | gm code, Kpd | rj (estimate) | ring | detector and gm | filter | bias | ISF rms | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8, 0.299 V | 3, 0.442 uA/rad | 1.25 ps | 1.01 ps | 0.18 ps | 0.71 ps | 0.013 ps | 9.0 rad/pC | 223 s |
| ss | 2, 0.226 V | 4, 0.622 uA/rad | 1.58 ps | 1.49 ps | 0.17 ps | 0.49 ps | 0.018 ps | 13.5 rad/pC | 229 s |
| ff | 20, 0.299 V | 3, 0.398 uA/rad | 1.02 ps | 0.82 ps | 0.14 ps | 0.59 ps | 0.014 ps | 5.4 rad/pC | 192 s |

The plan's budget was 1.3 ps in all (ring 1.2, detector and gm 0.4, filter and bias 0.4). The ring and detector stay inside theirs at every corner. The filter's share (0.49 to 0.71 ps) is over its 0.4 ps, because the thermal noise of R1 and R3 (5 kohm each at tt) on a Kvco of 1.8 to 2.4 GHz/V is not cut by the loop near its bandwidth, and ss is over the total by 0.3 ps. Every corner is well inside the limit of 5 ps and the stretch of 4 ps. The phase noise by source at tt is plotted in doc/plots/phase_noise_tt.png, made by doc/plots/plot_phase_noise.py from that run's budget_spectra.json.

The 1/f corners that the bench prints came from `make budget` on the stored fits at commit 4e9a51d, with the schematics. The CPU is that of the whole budget bench on one core of the machine that ran it.

| Corner | ring_flicker_corner_mhz | header_flicker_corner_mhz | ring_pn_flicker3_corner_khz | rj (estimate) | CPU |
|---|---|---|---|---|---|
| tt | 0.28 MHz | 0.20 MHz | 12.0 kHz | 1.25 ps | 246 s |
| ss | 0.18 MHz | 0.11 MHz | 4.1 kHz | 1.58 ps | 228 s |
| ff | 0.46 MHz | 0.30 MHz | 13.3 kHz | 1.02 ps | 154 s |

## What the estimate leaves out

The kit's BSIM-CMG devices give 1/f noise in `.noise`, with a corner near 1 MHz for a single saturated device at every corner (the note The single-device probe that read no 1/f noise gives the figures, and why an earlier probe read a flat density). The estimate takes each 1/f path as the table shows.

| Source | How its 1/f noise enters the estimate |
|---|---|
| Ring stage and band devices | Excess of the noise into ph0 over its 1 GHz level at each cycle point, through the ISF's mean |
| Ring header and floor | Supply noise referred to vctrl at each offset, through Kvco |
| gm output devices | Output noise at its 1 MHz level, held flat to 100 MHz, gated by the pulse |
| Bias cell through the gm | Balanced state at its 1 MHz level, gated by the pulse |
| Filter and bias cell on vtune | Whole spectrum at each offset, through Kvco |
| Sampler | Integrated from 1 MHz to 100 GHz as one independent error a reference cycle |
| Pulser, reference, clock buffer, loads on the ring nodes | Not in the estimate |

Some 1/f noise is thus still left out or only approximated. The sampler's 1/f part below 1 MHz is left out, as it would land below the jitter band, and its part above 1 MHz is spread evenly to half the reference frequency instead of falling as 1/f. The loads on the ring nodes (the sampler's inputs on ph0 and ph4, the clock buffer's inputs on the odd nodes, the node loads) are not in the ring's `.noise` deck, so their gate noise is not in the node noise. The pulser sets the sampling instant, so its timing noise, white and 1/f, would add to the output in band, and it is not in the estimate. Neither are the reference's own noise and the clock buffer's noise. The slow-noise term takes each cycle point's 1/f part as one source that the cycle modulates, and the eight nodes as uncorrelated. It goes with the square of the ISF's mean, which the kicks at 100 steps a cycle give within 1.5 % of a run at 200.

To show how much more 1/f noise the ring could take, the bench also prints rj_flicker_ps2_per_mhz, the jitter squared that a further 1/f corner of 1 MHz in every ring device would add, taken as slow noise through the ISF's mean. The runs on 1e7317a and 4e9a51d both gave 0.017, 0.027 and 0.011 ps^2 per MHz at tt, ss and ff. The estimate would therefore reach the 5 ps limit only with a further 1/f corner of about 0.8 GHz at ss (1.3 GHz at tt, 2.1 GHz at ff) in every ring device, because the ISF's mean is small and the loop takes out the ring's noise below its bandwidth.

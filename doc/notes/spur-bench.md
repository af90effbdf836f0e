# Spur bench

The spur bench (benches/spur.py) runs the loop on transistors at 4.0 GHz, started in lock, and reads the reference spur from the ring's own edge times. The sampler, every other block on the ring's nodes and the loop filter all act on the ring as they would in lock, so a kick into the ring counts as much as a ripple on vctrl (design review S2).

## How the bench runs

The bench first finds the corner's operating point with short block runs. One three-cycle run of the detector deck gives the pulse's delay after the reference edge and the bias cell's preset levels. The ring's tuning comes from benches/fit.py (eight bands at three vctrl points, then finer points in the band that holds 4.0 GHz), and the band is the one whose frequency at vmid lies nearest 4.0 GHz, as band search picks it. The gm code follows the logic's rule from the Kvco count, taking the larger code where a count error of one could give two, because more tail current means more charge per pulse. A short charge sweep of the detector at that code and output voltage gives the lock delay.

The closed deck is loop/tether.sp at the band and gm code found, with the clock-tree loads on the four outputs. Short runs of 0.3 ns find the filter offsets that cancel the ring header's start kick, 5 ns runs bring vctrl within 0.1 % of 4.0 GHz, and whole_loop's calibration then confirms it with the gm off (doc/notes/spur-calibration-cpu.md). The closed run puts the reference at the calibrated ring frequency over 16, so it starts in lock whatever error the calibration left. It runs 11 reference cycles. The first five are left for the lock transient and the last six (24 ns, 96 ring periods) are the window. The edges of ph0 - ph4 are taken, the mean period and a cubic trend are removed (doc/notes/spur-lock-transient.md), and a DFT over the window gives the phase modulation at 250 MHz and its harmonics. The vctrl ripple at 250 MHz comes from the same run and window. The window's edges and their residuals, after the mean period and the trend are removed, are written to spur_edges.csv in the run folder, and doc/plots/plot_spur.py plots them.

## Results

These figures come from `signoff sim signoff/tether.toml spur` on the schematic, one thread, with the bench as committed alongside this note. The tt run is not a row.

| Figure | ss (0.665 V, 125 C) | tt (0.70 V, 25 C) |
|---|---|---|
| spur at 250 MHz (spur_dbc) | -53.6 dBc | -58.0 dBc |
| same with a quadratic trend, first half, second half | -53.9, -53.8, -53.6 dBc | -58.0, -58.1, -57.9 dBc |
| second and third harmonic | -62.2, -73.3 dBc | -62.3, -75.7 dBc |
| vctrl ripple at 250 MHz (ripple_mv), and at the ring's header gate | 0.051, 0.051 mV | 0.029, 0.029 mV |
| spur that the ripple alone gives through Kvco | -72.1 dBc | -79.6 dBc |
| band, gm code, Kvco | 2, 4, -2.44 GHz/V | 9, 3, -1.81 GHz/V |
| calibration error, runs | 155 ppm, 1 | 449 ppm, 1 |
| mean phase offset, and its walk over the window | 70.2 ps, 3.7 ps | 43.5 ps, 2.0 ps |
| CPU (cpu_s) | 358 s | 366 s |

The specification allows -35 dBc at ss. The architecture's budget allowed 1.5 mV of ripple with Kvco 2 GHz/V, which gives -44.4 dBc. The ripple is 30 times smaller than that budget, because in lock each pulse takes out about as much charge as it puts in, and C2 with C3 smooth what is left. The spur is 9 dB under the budget's figure but 18 dB above what the ripple alone gives, so it does not come through vctrl.

## Where the spur comes from

The edge residuals (doc/plots/spur_ss.png) have two steps each reference cycle. A large one falls about 2 ns after the reference edge, where the reference falls, and a smaller one just after the rising edge, where the pulse fires and the slip detector's clock rises. Between the steps the ring runs a few hundred ppm faster while the reference is high than while it is low.

Two runs at ss outside the bench made the split. Each was the closed deck with the gm off, so that vctrl stayed at its calibrated level, read over four cycles after two. With every block as in the bench the spur was -54.9 dBc. With the slip detector's clock input tied low it fell to -88 dBc, while the second harmonic stayed at -61 dBc. That harmonic comes from equal steps at both reference edges, and its path was not traced. The slip detector's flip-flops, clocked once a reference cycle, load ph2 (a D input straight on the node) and ph0 (through its inverter) by different amounts in their two clock phases, so the ring's frequency is switched at 250 MHz. The row holds by 18 dB, so nothing was changed. A small inverter on ph2 in the slip detector, like the one on ph0, would take most of it out, and the dummy loads that equalise the ring's nodes should not add another clocked load.

## What the run leaves out

- The PFD is a stand-in (loop/spur_stand_ins.sp): its clock pins are the kit Liberty's 0.45 fF and up and dn sit low. It touches no ring node, and its two kit flip-flops cost more than a third of the deck's CPU (55 s against 88 s for a 14 ns run at ss). Every other block, the divider, slip detector and charge pump included, is on transistors.
- The helper is off (cp_en low), as it is in lock, and the logic is not in the run. The control pins sit at the levels the logic holds in lock.
- The window is six reference cycles and the lock transient is still moving through it by about 0.7 ps a cycle at ss. The cubic trend takes it out, and the quadratic figure and the two halves agree within 0.3 dB.
- The transient is noiseless, since ngspice devices are silent in a transient. The figure is the deterministic spur only, with nothing of random jitter in it, and no mismatch draws are made.
- The supply is ideal, so supply ripple at 250 MHz from the other blocks does not reach the ring.
- Gear at a 4 ps maximum step gives the edges. Cubic interpolation of the crossings moved the figure by 0.08 dB against the linear interpolation the bench uses.
- The spur is judged at N = 16 only.

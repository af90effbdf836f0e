# The pulser's width set by its own load

The pulser's delay chain is now three stages of one cell (pulser_stage). Each stage is a 2-fin inverter whose output carries the gates of a 20-fin pmos_lvt and a 20-fin nmos_lvt dummy, their drain, source and body tied to their own rail. The dummies give about 2 fF on every delay node, against its 0.15 fF of wire, so the wire is 6 to 7 % of the node and the width follows the load rather than the wire. The reference buffer, refb, the NAND, the pass gate and both output stages are as they were. Three stages keep dlyb the inverted, delayed rint.

## What was seen

With every wire load doubled the pulse widened from 44 to 73 ps at tt and from 63 to 106 ps at ss, the detector's charge curve kept no plateau at ss, and the model and loop benches stopped there (the note on doubled wire loads widening the sampling pulse). The chain was eleven 1-fin inverters. A 1-fin gate is about as much capacitance as the 0.15 fF of wire on its net, so the wire set about half of every stage's delay.

## Load and stage sizes

A fin of nmos_lvt or pmos_lvt at l = 21 nm has only about 0.05 fF of gate. An AC probe of 10 nmos and 10 pmos fins, each tied as a dummy, gave 0.91 to 1.10 fF from 0.05 to 0.65 V at tt, nearly flat because the nmos dummy fills in where the pmos one empties. A load several times the wire therefore needs tens of fins, and the driver has to grow with it to keep the stage count low.

We chose the load and sizes on probe decks of the pulser alone: the netlist written out by hand with the sizes in question, the reference through 100 ohm with 20 ps edges, 9 fF on pulse, 7 fF on pulseb and 2 fF on refb, pulse width at half the supply. The probe reads 2 to 3.5 ps under the detector bench, which carries the real sampler and gm. Each probe run took about 1 s of CPU.

| Chain (probe) | tt, wscale 1 to 2 | ss | ff |
|---|---|---|---|
| eleven 1-fin inverters (as before) | 39.6 to 70.3 ps, +78 % | not run | not run |
| five 1-fin inverters, 4 + 4 dummy fins | 39.4 to 53.4 ps, +35 % | not run | not run |
| three 2-fin inverters, 16 + 16 dummy fins | 22.1 to 25.9 ps, +17 % | not run | not run |
| three 2-fin inverters, 20 + 20 dummy fins (built) | 36.4 to 39.6 ps, +9 % | 47.9 to 52.7 ps, +10 % | 28.8 to 30.8 ps, +7 % |
| three 2-fin inverters, 24 + 24 dummy fins | 48.3 to 51.4 ps, +6 % | 63.2 to 67.9 ps, +7 % | 38.6 to 40.6 ps, +5 % |
| three 2-fin inverters, ideal 2.2 fF {C*cscale} | 44.5 to 47.6 ps, +7 % | 87.1 to 91.9 ps, +5 % | 13.9 to 16.6 ps, +20 % |

The load is device capacitance, not a capacitor. An ideal capacitor written {C*cscale} is 1.2 times larger at ss and 0.8 times at ff, on top of the slow and fast devices that drive it, so the probe's width ran from 14 ps at ff to 87 ps at ss, far outside 25 to 70 ps. The dummy gates move with the process as the driving gates do, and the same stages gave 29 to 48 ps over the corners. A short pulse also widens by more than its chain's share (+17 % at 22 ps against +9 % at 36 ps with a load only a fifth smaller), so the chain is sized for about 40 ps rather than lengthened afterwards.

## Figures

Detector bench on commit 8ca82e3, `signoff sim signoff/tether.toml detector --corner C --out build/pulser/detector-C-w1`, and the same with `--at wscale=2`, run one at a time on the schematic. CPU is the bench's own cpu_s.

| Corner | tau_p, wscale 1 | tau_p, wscale 2 | Wider by | Kpd, wscale 1 and 2 | Linear range, wscale 1 and 2 | CPU, wscale 1 and 2 |
|---|---|---|---|---|---|---|
| tt | 38.9 ps | 42.0 ps | 8.1 % | 0.618, 0.598 uA/rad | 6.9, 5.7 ps | 143, 183 s |
| ss | 51.3 ps | 56.0 ps | 9.2 % | 0.661, 0.681 uA/rad | 8.6, 6.6 ps | 178, 164 s |
| ff | 30.6 ps | 32.7 ps | 6.9 % | 0.455, 0.616 uA/rad | 7.1, 7.5 ps | 170, 169 s |

Every width lies in 25 to 70 ps, tt is 38.9 ps against the plan's 40, and no corner widens by more than 20 %.

For comparison the same bench ran at wscale 1 with the previous pulser's netlist (e412e72) in place of the new one and the other cells unchanged:

| Corner | tau_p, before and after | Kpd, before and after | Linear range, before and after | Saturated charge, before and after | CPU before |
|---|---|---|---|---|---|
| tt | 42.7, 38.9 ps | 0.609, 0.618 uA/rad | 6.5, 6.9 ps | 0.79, 0.69 fC | 212 s |
| ss | 62.4, 51.3 ps | 0.687, 0.661 uA/rad | 7.0, 8.6 ps | 1.21, 0.91 fC | 186 s |
| ff | 28.8, 30.6 ps | 0.443, 0.455 uA/rad | 6.9, 7.1 ps | 0.50, 0.55 fC | 229 s |

Kpd moved by 1.5 % at tt, -3.8 % at ss and 2.7 % at ff, and the spread of the width over the corners fell from 29 to 62 ps to 31 to 51 ps. The saturated charge follows the width. The bench's Kpd at ff with wscale 2 (0.616 uA/rad) lies far from its 0.455 at wscale 1, while its width moved by 7 %. This bench's Kpd at ff already sat well below the loop bench's gain block before the change (0.443 against 0.619 uA/rad at gm code 4 in the sign-off run on fc09052), and the time step is known to move the ff reading (the open case detector-fit-ff). The jump has not been looked into.

## Slip detector

The slip detector's clock path copies the pulser's gates from refb: two delay inverters, the NAND and the pass gate at a third of the pulser's size, and an inverter to the flip-flop clocks. Its clock is meant to rise at a fixed place against the pulse centre over the corners, and before this change it rose 5.5 to 5.7 ps before it at tt, ss and ff.

With the new pulser and the slip detector as it was (1-fin delay inverters, commit 8ca82e3) the clock rose 4.6, 1.1 and 7.3 ps before the centre at tt, ss and ff. The old chain of 1-fin inverters slowed at ss as much as the slip detector's 1-fin stages did, and the new loaded stages slow less. So the two delay inverters are now 2-fin, the size of the driver in the pulser's stage (commit 5bfc273), and the clock rises 7.7, 5.7 and 9.4 ps before the centre. We tried the pulser's whole stage, driver and dummies, in their place on the probe decks first. It put the clock 24 to 37 ps later over the corners (29 ps at tt), which the hold margin of 69 ps against its 45 ps limit cannot give. On the same decks 2-fin stages without dummies brought the clock 2.1 ps earlier at ss against tt, while lighter dummies on 1-fin or 2-fin drivers (2 + 2 to 8 + 8 fins) moved it later at ss against tt, the wrong way.

Slip-margin bench, `signoff sim signoff/tether.toml slipmargin --corner C --at wscale=W --out build/pulser/slipmargin-C-wW`, on the schematic:

| Commit, slip detector | Corner, wscale | Setup (N = 12, 18) | Hold (N = 12, 18) | Clock after pulse centre | tau_p | CPU |
|---|---|---|---|---|---|---|
| 8ca82e3, 1-fin stages | tt, 1 | 84.2, 60.8 ps | 98.1, 68.9 ps | -4.6 ps | 38.9 ps | 147 s |
| | ss, 1 | 98.1, 70.0 ps | 96.4, 66.6 ps | -1.1 ps | 51.4 ps | 114 s |
| | ff, 1 | 82.5, 55.0 ps | 99.8, 68.9 ps | -7.3 ps | 30.6 ps | 119 s |
| | ss, 2 | 105.0, 83.9 ps | 80.7, 51.5 ps | +13.9 ps | 56.1 ps | 133 s |
| 5bfc273, 2-fin stages | tt, 1 | 84.2, 56.1 ps | 101.6, 70.0 ps | -7.7 ps | 38.9 ps | 119 s |
| | ss, 1 | 84.2, 65.4 ps | 101.6, 68.9 ps | -5.7 ps | 51.4 ps | 123 s |
| | ff, 1 | 80.7, 52.7 ps | 101.6, 72.3 ps | -9.4 ps | 30.6 ps | 133 s |
| | ss, 2 | 105.0, 70.0 ps | 89.4, 56.1 ps | +5.4 ps | 56.1 ps | 133 s |

Setup must reach 40 ps and hold 45 ps. With the 2-fin stages the least setup is 52.7 ps (ff) and the least hold 68.9 ps at wscale 1, and 70.0 and 56.1 ps at ss with wscale 2. Before the change they were 56.1 and 68.9 ps at wscale 1, and 56.1 and 74.7 ps at ss with wscale 2 (the README, Wire loads).

The pulse centre no longer moves with the wire load, but the slip detector's copies of the NAND, the pass gate and the clock inverter are 1-fin gates whose own wire load still slows them. With every wire load doubled its clock moved 15.0 ps later against the pulse centre at ss with the 1-fin stages and 11.1 ps with the 2-fin stages, where before the change the pulse centre moved later with it. So hold at ss now falls with the doubled wire load (68.9 to 56.1 ps) where it grew before (68.9 to 74.7 ps). The rest of the shift comes from the copies, which are unchanged.

## Not run

The model bench ran once on the new pulser, at ss with wscale 2 (commit dcf226c, `signoff sim signoff/tether.toml model --corner ss --at wscale=2 --out build/pulser/model-ss-w2`, 879 s of CPU), the case that had stopped in the fit. The fit now runs through on its standard sweep: tau_p 56.0 ps, Kpd of gm code 4 0.659 uA/rad from its gain block and 0.652 from the wide sweep (ratio 1.01), lock delay 63.4 ps. Cold start locked in 8.91 us in band 5 at gm code 4, and the wake run relocked to 1.50 ps. The bench then failed in the jitter estimate, whose kicked ring run had 474 crossings against 473 in its reference run. That run holds the ring alone, without the pulser, and the failure has not been looked into. So the model bench at ss with wscale 2 still prints no row figure.

The loop and loop-gain benches have not been run on the new pulser at either wire load, and neither has the model bench at tt or ff, so the loop's figures (bandwidth, lock point, model_agreement) are those of the old pulser. The standby bench was not run either. The three stages switch about 7 fF at 250 MHz, against about 4 fF for the eleven 1-fin stages, which adds well under 1 uW to the pulser's 3.4 uW in standby. `make wireload` and the crossings of the corner parameters have not been run on it.

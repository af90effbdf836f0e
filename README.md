# tether-clock

tether-clock is a sub-sampling PLL clock IP for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N = 12 to 18 and gives quadrature clocks from 3.0 to 4.5 GHz. It is designed in ASAP7 low-threshold FinFETs at 0.7 V ±5 %, from -40 to 125 C, as a pre-layout design on the kit's predictive models. The PHY parks it between bursts: in standby it keeps its band code and filter voltage, and on wake it relocks without a band search.

The phase detector samples the ring directly. A pulse of about 40 ps, cut from each rising reference edge, closes a sampling switch onto the complementary ring nodes ph0 and ph4 and gates a transconductor into a passive third-order filter. No divider sits in the phase path, so the detector and transconductor noise is not multiplied by N squared. Because such a detector would lock to any harmonic of the reference, a frequency-locked helper (TSPC divider, PFD and a dead-zone charge pump) pulls the ring in and then goes quiet. The control logic, clocked by refb, finds the band, counts Kvco to set the transconductor's code, detects lock and slips, and parks and wakes the loop.

```
 ref -> pulser --pulse--+---------------------+
          | refb        |                     |
          |        ph0/ph4 -> sampler -> gm --+--> filter --vctrl/vtune--+
          |                                       ^                      |
          |   +----------------------------------------------+           |
          |   | ring: 4 pseudo-differential stages,           |<----------+
          |   | PMOS header, 5-bit band bank, ph0..ph7        |
          |   +----------------------------------------------+
          |      ph1 ph3 ph5 ph7 |        ph2 |      ph0 ph2 |
          |   clkbuf -> ck_i ck_q ck_ib ck_qb  divider /N -> pfd -> cp (dead zone) -> filter
          +-------------------------------------------^            slipdet -> lead, quad
                                                      |                            |
          tether_ctrl (SystemVerilog, refb): sequencer, band search, Kvco count, lock, standby, registers
```

Every analog block is a transistor schematic in cells/ on the kit's low-threshold devices, with ideal resistors and capacitors scaled by the corner and 0.15 fF of wire load on every local net. loop/tether.sp wires them and holds no device of its own. A dummy-load cell (ringload) gives all eight ring nodes the same gate and wire load, so the loads do not skew the quadrature. The logic is rtl/tether_ctrl.sv. The behavioural model in model/ runs the same logic through XSPICE d_cosim (Verilator) around a Verilog-A ring (OpenVAF) and a Verilog-A detector, each fitted at the corner to block runs made in the same bench.

## Results

The figures come from one `signoff run signoff/tether.toml` made by .ci/run on a clean clone of commit ddc41bc. The source column says where each figure comes from: the schematic (transistors with estimated wire loads, none from an extracted layout), the model (the behavioural loop in ngspice or model/loop.py, fed with gains that the same bench measured on the schematic), or the loop bench's settling run, in which the ring, divider, clock buffers, helper and slip detector are fitted stand-ins and the pulser, sampler, gm, filter and bias are transistors. ngspice devices are silent in a transient, so no figure here is a simulated random jitter. The jitter rows are judged on an estimate from the ring's ISF and device noise (doc/jitter.md). The kit's devices give 1/f noise in .noise, and the estimate carries it: the ring's through the ISF's mean, the ring header's through the ring supply, and the gm's at its 1 MHz level. With `make budget` on commit 4e9a51d the ring's 1/f corner is 0.18 to 0.46 MHz and the free ring's phase noise turns to 1/f^3 only below 4 to 13 kHz, far under the 1 MHz where the jitter band starts. The pulser, the reference, the clock buffer, the loads on the ring nodes and the sampler's 1/f noise below 1 MHz are not in the estimate (doc/jitter.md, What the estimate leaves out). Rows marked own row are the design's own, in signoff/tether.toml.

| Row or figure | tt (0.70 V, 25 C) | ss (0.665 V, 125 C) | ff (0.735 V, -40 C) | Limit | Source, run |
|---|---|---|---|---|---|
| lowest ring frequency (range_low) | 1.52 GHz | 0.90 GHz | 2.62 GHz | at most 3.0 GHz | schematic, ring bench |
| highest ring frequency (range_high) | 6.66 GHz | 4.70 GHz | 8.84 GHz | at least 4.5 GHz | schematic, ring bench |
| least band overlap (band_overlap) | 154 % | 106 % | 183 % | at least 30 % of a step | schematic, ring bench |
| band and Kvco at 4.0 GHz | 8, -2.35 GHz/V | 1, -3.37 GHz/V | 20, -1.94 GHz/V |  | schematic, ring bench |
| ring and clock buffer power at 4.0 GHz | 1.79 mW | 1.28 mW | 2.54 mW |  | schematic, ring bench |
| worst I-to-Q error over 20 mismatch draws at 4.5 GHz (quadrature) | 3.56 deg | 3.30 deg | 3.05 deg | at most 4 deg | schematic, quad bench |
| draws (quadrature_draws) | 20 | 20 | 20 | at least 20 | quad bench |
| threshold-offset sigma of every transistor (quadrature_sigma) | 15 mV | 15 mV | 15 mV | at least 15 mV | quad bench |
| quadrature error, nominal devices, 4.5 GHz | 0.40 deg | 0.49 deg | 0.20 deg |  | schematic, quad bench |
| sigma of one I-to-Q spacing over the draws | 1.35 deg | 1.45 deg | 1.18 deg |  | schematic, quad bench |
| worst I-to-Q error with one offset for each drawn device, same 20 draws, 4.5 GHz | 10.44 deg | not run | not run |  | schematic, `make quad-device` on 5801658 (outside CI, no row reads it) |
| least -3 dB bandwidth over N = 12 to 18, every band the search can keep, both ends of the Kvco count (bandwidth_low) | 5.44 MHz | 5.09 MHz | 5.61 MHz | at least 4 MHz | model on ring points measured at each lock, model bench |
| greatest -3 dB bandwidth (bandwidth_high) | 11.75 MHz | 25.47 MHz (missed) | 10.89 MHz | at most 20 MHz | model on measured ring points, model bench |
| greatest peaking (peaking) | 1.12 dB | 2.56 dB (missed) | 1.56 dB | at most 2 dB | model on measured ring points, model bench |
| the same three in the loop-gain bench (loopgain_bandwidth_low, loopgain_bandwidth_high, loopgain_peaking, own rows) | 5.43, 11.75 MHz, 1.12 dB | 5.09, 25.52 MHz, 2.57 dB (missed) | 5.59, 10.89 MHz, 1.56 dB | 4 to 20 MHz, 2 dB | model on measured ring points, loop-gain bench |
| gm code at N = 16 (both ends of the Kvco count), the per-N codes in the table below | 3 | 4 to 5 | 3 |  | model bench, the logic's rule on measured ring points |
| Kpd at gm code 4, output 0.30 V | 0.589 uA/rad | 0.654 uA/rad | 0.530 uA/rad |  | schematic, model bench (gm fed from the bias cell) |
| random jitter, 1 to 100 MHz at 4.0 GHz (jitter, jitter_stretch) | 1.21 ps | 1.58 ps | 0.91 ps | at most 5 ps (stretch 4 ps) | model estimate from the ring's ISF and device noise, model bench |
| jitter by source: ring, detector and gm, filter, bias | 0.98, 0.18, 0.69, 0.01 ps | 1.49, 0.17, 0.49, 0.02 ps | 0.74, 0.12, 0.52, 0.01 ps | budget 1.2, 0.4, 0.4 ps | model estimate, model bench |
| phase error 0.5 us after a 100 us standby (relock) | 0.65 ps | 0.47 ps | 1.58 ps | at most 10 ps | model, model bench |
| cold start to lock, band search included (cold_start, stretch) | 6.45 us | 7.98 us | 6.97 us | 4 us, gates nothing | model, model bench |
| ring's phase error after stop and release | 29.0 ps late | 28.8 ps late | 24.7 ps late |  | schematic, ring on its filter cell in hold, model bench |
| 1/f corners: ring, ring header, and 1/f^3 of the free ring's phase noise | 0.28 MHz, 0.20 MHz, 12.0 kHz | 0.18 MHz, 0.11 MHz, 4.1 kHz | 0.46 MHz, 0.30 MHz, 13.3 kHz |  | model estimate from device noise, model bench |
| droop of the held filter in 100 us at 125 C, worst over 0.20 to 0.40 V | 0.50 mV | 0.33 mV | 0.85 mV |  | schematic, model bench (standby leakage run) |
| reference spur at 4.0 GHz (ref_spur) |  | -55.7 dBc |  | at most -35 dBc at ss | schematic, spur bench |
| vctrl ripple at 250 MHz |  | 0.023 mV |  | budget 1.5 mV | schematic, spur bench |
| supply power in lock with clock-tree loads (power) | 2.34 mW |  |  | at most 12 mW at tt | schematic, ten-cycle check of the loop bench |
| standby power, logic included (standby_power) | 29.2 uW |  |  | at most 100 uW at tt | schematic and routed logic, standby bench |
| the logic's share of standby power | 12.5 uW, 43.0 % |  |  |  | routed logic (TT library, 0.7 V, 25 C) in a gate-level standby run, standby bench |
| loop locked after a 15 ps phase step (lock_typical, lock_corners) | yes | yes | yes | locked | settling run and ten-cycle check, loop bench |
| gm code of the loop bench's runs, from the logic's rule at N = 16 | 3 | 4 | 3 |  | loop bench (the fit's count) |
| settling to 2 ps after the 15 ps step, settling run and model | 48, 56 ns | 64, 64 ns | 68, 84 ns |  | settling run and model, loop bench |
| spread and drift over the last 20 cycles | 0.19, 0.28 ps | 0.65, -0.63 ps | 0.93, -0.76 ps | 2 ps, 1 ps | settling run, loop bench |
| frequency error at the first edge | 6.2 ppm | -5.6 ppm | 1.4 ppm | 10 ppm | settling run, loop bench |
| divided edges in ten cycles, sign of the first corrections | 10, right | 10, right | 10, right |  | schematic, ten-cycle check of the loop bench |
| settling time, model against the settling run (model_agreement) | 16.7 % | 0.0 % | 23.5 % (missed) | at most 20 % | model against the settling run, loop bench |
| worst duty error of the buffer outputs (buffer_duty, own row) | 1.50 % | 2.31 % | 1.32 % | at most 3 % | schematic, buffer bench |
| I-to-Q error the buffer adds (buffer_quadrature, own row) | 0.0002 deg | 0.0001 deg | 0.0002 deg | at most 0.5 deg | schematic, buffer bench |
| buffer and clock-tree loads at 4.0 GHz (buffer_power, own row) | 0.56 mW |  |  | at most 2.0 mW at tt | schematic, buffer bench |
| slip detector setup margin, least of N = 12 and 18 (slipmargin_setup, own row) | 59.6 ps | 65.4 ps | 56.1 ps | at least 40 ps | schematic, slip-margin bench |
| slip detector hold margin (slipmargin_hold, own row) | 68.9 ps | 68.9 ps | 68.9 ps | at least 45 ps | schematic, slip-margin bench |
| worst setup slack of the routed logic, 5 % derate (setup_slack) | 0.390 ns at the slow library, 0.588 ns at the fast |  |  | at least 0 | routed logic, flow bench |
| worst hold slack, 5 % derate (hold_slack) | 0.017 ns at the fast library, 0.062 ns at the slow |  |  | at least 0 | routed logic, flow bench |
| on-chip derate in the slack rows (flow_derate) | 5 % |  |  | at least 5 % | flow bench (the SDC) |
| detailed-route violations (route_violations) | 0 |  |  | 0 | routed logic, flow bench |
| unconstrained endpoints of 870 (unconstrained) | 0 |  |  | 0 | routed logic, flow bench |
| cells and cell area of the routed logic (without fill and taps) | 2462, 296.5 um2 |  |  |  | routed logic, flow bench |
| logic bench failures (logic_failures) | 0 |  |  | 0 | RTL, logic bench (Verilator) |
| logic bench checks (logic_checks) | 428 |  |  | at least 100 | RTL, logic bench |
| outputs unknown after reset (reset_unknown) | 0 |  |  | 0 | RTL, reset test (Icarus) |
| outputs checked (reset_outputs) | 35 |  |  | at least 1 | RTL, reset test |
| CPU of the loop bench, fit and model included | 34.1 min | 32.6 min | 40.5 min |  | loop bench |
| CPU of the model bench, jitter estimate included | 22.3 min | 23.3 min | 27.6 min |
| CPU of the loop-gain bench | 7.3 min | 9.0 min | 11.8 min |  | loop-gain bench |  | model bench |
| CPU of the ring and quad benches | 12.2, 10.9 min | 10.9, 10.8 min | 13.7, 15.2 min |  | ring and quad benches |
| CPU of the spur bench |  | 15.7 min |  |  | spur bench |
| CPU of the flow bench (the flow itself runs before the sign-off) | 0.2 min |  |  |  | flow bench |

The bandwidth and peaking rows are judged at every N from 12 to 18, in every band that band search can keep, at the gm codes of both ends of the Kvco count. For each such band the ring runs on the schematic at vlo, vmid and vhi and at fine points around each lock, and the lock vctrl, the local slope, the chord and the count come from those points. The closed-loop figures then come from the linear loop model with the measured Kpd of each code. The locked rows' own wording still says N = 12, 16 and 18; the bench judges every N. The tables below are the model bench's figures in the sign-off run on ddc41bc, printed by `python3 doc/per_n_table.py build/signoff/tether`. A second line at an N is the other band that the search can keep there, and the codes, bandwidth and peaking on the first line span both. At ss the bands near 4 GHz are 7 to 8 % apart, so at N = 13 to 15 the search can keep a band that locks 60 to 75 mV above vmid, where the local slope is up to 1.7 times the counted chord, and bandwidth_high and peaking are missed (doc/notes/bandwidth-every-n.md).

At tt:

| N | band | lock vctrl | local slope | chord, vlo to vhi | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 14 | 0.318 V | -2.20 GHz/V | -1.93 GHz/V | 16.50 | 3 | 10.96 MHz | 0.73 dB |
| 13 | 12 | 0.323 V | -2.51 GHz/V | -2.09 GHz/V | 16.52 | 3 to 4 | 5.44 to 11.75 MHz | 1.12 dB |
|  | 13 | 0.246 V | -1.34 GHz/V | -1.98 GHz/V | 15.62 |  |  |  |
| 14 | 11 | 0.281 V | -1.82 GHz/V | -2.14 GHz/V | 15.73 | 3 | 7.14 MHz | 0.94 dB |
| 15 | 9 | 0.323 V | -2.85 GHz/V | -2.33 GHz/V | 15.97 | 3 | 11.50 MHz | 0.71 dB |
| 16 | 8 | 0.300 V | -2.34 GHz/V | -2.47 GHz/V | 15.87 | 3 | 8.28 MHz | 0.85 dB |
| 17 | 7 | 0.299 V | -2.67 GHz/V | -2.53 GHz/V | 15.30 | 3 to 4 | 9.06 to 11.62 MHz | 0.81 dB |
| 18 | 6 | 0.291 V | -2.45 GHz/V | -2.69 GHz/V | 15.35 | 3 to 4 | 7.56 to 9.63 MHz | 0.90 dB |

At ss:

| N | band | lock vctrl | local slope | chord, vlo to vhi | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 6 | 0.242 V | -1.20 GHz/V | -1.57 GHz/V | 12.73 | 4 | 9.45 MHz | 0.62 dB |
| 13 | 5 | 0.208 V | -0.96 GHz/V | -1.56 GHz/V | 11.67 | 4 to 5 | 6.33 to 19.48 MHz | 0.99 dB |
|  | 4 | 0.345 V | -2.37 GHz/V | -1.74 GHz/V | 13.00 |  |  |  |
| 14 | 4 | 0.183 V | -0.88 GHz/V | -1.74 GHz/V | 12.08 | 4 to 5 | 5.09 to 25.47 MHz | 2.56 dB |
|  | 3 | 0.354 V | -2.84 GHz/V | -1.68 GHz/V | 11.68 |  |  |  |
| 15 | 3 | 0.212 V | -1.04 GHz/V | -1.68 GHz/V | 10.90 | 4 to 5 | 5.89 to 24.84 MHz | 2.35 dB |
|  | 2 | 0.360 V | -2.94 GHz/V | -1.86 GHz/V | 12.03 |  |  |  |
| 16 | 2 | 0.233 V | -1.11 GHz/V | -1.86 GHz/V | 11.28 | 4 to 5 | 5.96 to 7.82 MHz | 0.81 dB |
| 17 | 1 | 0.274 V | -1.82 GHz/V | -1.71 GHz/V | 9.77 | 5 to 6 | 13.76 to 16.51 MHz | 0.58 dB |
| 18 | 0 | 0.311 V | -2.14 GHz/V | -1.83 GHz/V | 9.87 | 5 to 6 | 15.75 to 18.61 MHz | 0.84 dB |

At ff:

| N | band | lock vctrl | local slope | chord, vlo to vhi | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 31 | 0.323 V | -2.02 GHz/V | -1.92 GHz/V | 17.25 | 3 | 7.97 MHz | 1.22 dB |
| 13 | 28 | 0.298 V | -1.62 GHz/V | -2.05 GHz/V | 17.01 | 3 | 5.86 to 9.98 MHz | 1.51 dB |
|  | 27 | 0.338 V | -2.67 GHz/V | -2.09 GHz/V | 17.36 |  |  |  |
| 14 | 25 | 0.297 V | -1.73 GHz/V | -2.19 GHz/V | 16.88 | 3 | 5.83 to 9.63 MHz | 1.52 dB |
|  | 24 | 0.337 V | -2.79 GHz/V | -2.25 GHz/V | 17.31 |  |  |  |
| 15 | 22 | 0.317 V | -2.33 GHz/V | -2.37 GHz/V | 17.03 | 3 | 7.33 MHz | 1.29 dB |
| 16 | 20 | 0.298 V | -1.95 GHz/V | -2.49 GHz/V | 16.79 | 3 | 5.75 to 10.89 MHz | 1.53 dB |
|  | 19 | 0.346 V | -3.54 GHz/V | -2.54 GHz/V | 17.14 |  |  |  |
| 17 | 18 | 0.296 V | -2.02 GHz/V | -2.62 GHz/V | 16.63 | 3 | 5.61 to 10.47 MHz | 1.56 dB |
|  | 17 | 0.344 V | -3.64 GHz/V | -2.67 GHz/V | 16.97 |  |  |  |
| 18 | 16 | 0.303 V | -2.32 GHz/V | -2.75 GHz/V | 16.48 | 3 | 6.06 MHz | 1.48 dB |

The quadrature rows give every transistor instance its own threshold offset of 15 mV sigma, whatever its size, which reads as Pelgrom's law with 15 mV at 4 to 6 fins. Devices of 1 and 2 fins carry the same 15 mV, which is less than that law would give them. The ring's forward devices are drawn as 12 instances of 6 fins and 14 of 4 fins, so each carries about 4 mV, and the row is met through that averaging. With one 15 mV draw for each drawn device instead, shared by its instances (`make quad-device`, commit 5801658, tt, schematic), the worst I-to-Q error over the same 20 draws is 10.44 degrees against the row's 3.56 (doc/notes/quad-per-device.md).

The loop bench calibrates the closed deck with only the gm off to within 10 ppm, holds lock for 12 reference cycles and then moves every later reference edge 15 ps earlier. Locked means the sampled phase errors of the last 20 reference cycles lie within 2 ps of their mean and a straight line fitted to them moves less than 1 ps over those cycles. The loop bench runs at the gm code the logic sets at N = 16, from the corner's own Kvco count at both ends of its error, and where the two ends give different codes it runs each and the rows take the worse. Kpd and the lock delay at that code come from a short detector sweep at the code. The direct run with every block on transistors costs more than 30 CPU-minutes a corner, so the specification's two runs stand in for it at every corner, and `make loop` keeps the direct run outside CI. At tt on commit 8a503f6 (`signoff sim signoff/tether.toml loop_direct --corner tt`, gm code 3 as the logic sets it) the direct run settled to 2 ps in 60 ns after a 16.0 ps step, against the model's 56 ns (6.7 %), with 0.06 degrees of quadrature error and 2.34 mW. It did not declare lock, because its last 20 cycles still drifted by -1.12 ps against the 1 ps of the lock test, with a spread of 0.77 ps. The run took 46.6 CPU-minutes. At gm code 4 on commit 7fa553e the same run locked, settling in 48 ns. The settling run at tt is plotted in doc/plots/lock_tt.png, the tt tuning curves in doc/plots/tuning_tt.png, the quadrature spread in doc/plots/quadrature_tt.png, the phase noise by source in doc/plots/phase_noise_tt.png and the spur run in doc/plots/spur_ss.png (each plot names the run it came from).

The standby total at tt is the logic 12.5 uW, bias 10.1 uW (its core and ibhold, and the gm and charge-pump copies), pulser 3.4 uW (it keeps making refb), filter 1.1 uW, slip detector 1.0 uW, PFD 0.5 uW, sampler 0.2 uW and the rest under 0.2 uW together. The logic's figure is the routed netlist from the flow, simulated in Icarus with the kit's cell models over 1024 reference cycles in standby, and openroad's power report at the kit's TT library with that activity and the extracted parasitics. In standby refb still reaches the reset synchroniser, the control register and the kit's clock gate, and 10.6 uW of the 12.5 go to their part of the clock tree. Before the gate, refb clocked every flip-flop in standby, and the logic alone came to more than the standby limit (doc/notes/logic-standby-clock.md).

The routed logic comes from the stock OpenROAD-flow-scripts flow on asap7 (flow/, `make flow-build`), synthesised at the slow library and repaired at the slow and fast ones. The flow bench times it with the committed SDC (refb at 4 ns, div at 1.25 ns for the fastest band over N = 12, the div-to-refb crossing bounded by one div period, every port against refb) and a 5 % derate on cells and nets. The kit's libraries stand at their own conditions: slow 0.63 V and 100 C, fast 0.77 V and 0 C. In the run above the flow took 13.6 minutes of wall time and 22.1 CPU-minutes on two threads before the sign-off began, and the flow fault rebuilt it on one thread inside the sign-off in about 20 CPU-minutes.

The whole sign-off run took 370.9 CPU-minutes summed over every process, faults included, against a budget of about 200, and .ci/run took 90 minutes of wall time on eight cores (14 for the flow build, 56 for the spec check, 21 for the faults). It ended in SIGNOFF OPEN, so it is not a sign-off: the spec check passed 29 of 34 items, and the five that failed (bandwidth_high and peaking at ss, their loop-gain views, and model_agreement at ff) are on the pending list. The faults check caught all four planted faults: the gm-tail fault took loopgain_bandwidth_low to 3.17, 2.24 and 3.30 MHz at tt, ss and ff, the slip-detector fault took slipmargin_setup to 23.7, 14.5 and 28.4 ps, the logic fault failed 3 checks of the logic bench, and the flow's hold margin written as -20 ps left the routed logic with -19.4 ps of hold slack at the fast library. The gm-tail fault now reruns only the loop-gain bench, 25.9 CPU-minutes for its three corners against 59.6 for the model bench's reruns in the run on 57f31c4. The faults took about 56 CPU-minutes of the sum (gm fault 25.9, flow fault about 20, slip-detector fault 8.9, logic fault about 1). The loop bench took 107.2 CPU-minutes over its three corners, the model bench 73.1, the ring and quad benches 36.9 each, the loop-gain bench 28.1 and the spur bench 15.7. doc/notes/ci-cpu-budget.md has the figures of each run, the attempts made, and why the budget is out of reach with the present benches.

## Wire loads

Nothing analog is drawn on ASAP7, so the layout step is every estimated wire load doubled (wscale = 2, 0.30 fF a local net). `make wireload` runs every bench that a row names at both wire loads and writes the margins of each row. The table below comes from `make wireload` on commit 6c5727d, with the quad bench run the same way (`signoff sim signoff/tether.toml quad --at wscale=1,2`) on the same code, all on the schematic. A margin is the distance to the limit, positive inside it.

| Row | Corner | Limit | wscale 1 | wscale 2 | Margin at 1 | Margin at 2 |
|---|---|---|---|---|---|---|
| range_low | tt, ss, ff | at most 3 GHz | 1.52, 0.90, 2.62 GHz | 1.51, 0.90, 2.61 GHz | 49.5, 70.0, 12.7 % | 49.6, 70.0, 12.9 % |
| range_high | tt, ss, ff | at least 4.5 GHz | 6.66, 4.70, 8.84 GHz | 6.47, 4.56, 8.62 GHz | 48.1, 4.5, 96.5 % | 43.8, 1.3, 91.6 % |
| band_overlap | tt, ss, ff | at least 30 % | 154, 106, 183 % | 160, 114, 186 % | 124, 76, 153 points | 130, 84, 156 points |
| quadrature | tt, ss, ff | at most 4 deg | 3.56, 3.29, 3.05 deg | 3.52, 3.19, 3.06 deg | 0.44, 0.71, 0.95 deg | 0.48, 0.81, 0.94 deg |
| ref_spur | ss | at most -35 dBc | -55.7 dBc | -54.1 dBc | 20.7 dB | 19.1 dB |
| standby_power | tt | at most 100 uW | 16.6 uW | 17.3 uW | 83.4 uW | 82.7 uW |
| buffer_duty | tt, ss, ff | at most 3 % | 1.50, 2.31, 1.32 % | 1.50, 2.32, 1.33 % | 1.50, 0.69, 1.68 points | 1.50, 0.68, 1.67 points |
| buffer_quadrature | tt, ss, ff | at most 0.5 deg | 0.0002 deg | 0.0002 deg | 0.50 deg | 0.50 deg |
| buffer_power | tt | at most 2 mW | 0.564 mW | 0.566 mW | 1.44 mW | 1.43 mW |
| slipmargin_setup | tt, ss, ff | at least 40 ps | 59.6, 65.4, 56.1 ps | 56.1, 56.1, 55.0 ps | 19.6, 25.4, 16.1 ps | 16.1, 16.1, 15.0 ps |
| slipmargin_hold | tt, ss, ff | at least 45 ps | 68.9, 68.9, 68.9 ps | 70.0, 74.7, 68.9 ps | 23.9, 23.9, 23.9 ps | 25.0, 29.7, 23.9 ps |

The model and loop benches stopped at tt and ss with wscale 2, in the fit's detector sweep: the doubled wire load widens the sampling pulse from 44 to 73 ps at tt and from 63 to 106 ps at ss, and the sweep did not reach the plateaus of the charge curve (doc/notes/wireload-pulse-width.md). Because a row with a failed run gets no value from signoff, the figures below are the ones each run printed. The fit now sweeps wider when a pulse outgrows the standard sweep, and tt with wscale 2 was run again on commit 8e2687c (`signoff sim signoff/tether.toml model loop --corner tt --at wscale=2`). At ss a 106 ps pulse leaves no plateau at all, so ss with wscale 2 has no model or loop figure, and the case is open (wireload-pulse-width). At tt with wscale 2 the loop locks, but the model settles in 72 ns against the settling run's 48 ns, so model_agreement misses at 50 %. Its cause has not been looked into yet. In the wire-load run the jitter estimate at ff with wscale 2 blew up on one of its 24 frozen cycle points. With the held levels clipped to the rails (doc/notes/jitter-frozen-point.md), `signoff sim signoff/tether.toml model --corner ff --at wscale=2` on commit 0b38fee gave 1.03 ps, which the table shows. The other wire-load runs predate the ring decks' step ceiling and the Kvco change (commits cc6305d and e4020f4), which moved the ring's frequencies by under 0.2 %. All of them predate the bandwidth and peaking rows at every N on measured lock points, the loop bench at the logic's gm code and the wake runs on the hold path, so the bandwidth, peaking, relock and model_agreement lines below are over N = 12, 16 and 18 on the three-point fit, at gm code 4 in the loop bench, and from the ideal-source wake runs.

| Row | Limit | tt, wscale 1 / 2 | ss, wscale 1 / 2 | ff, wscale 1 / 2 | Source |
|---|---|---|---|---|---|
| bandwidth_low | at least 4 MHz | 7.62 / 5.00 MHz | 7.42 / none | 5.80 / 5.73 MHz | model, model bench |
| bandwidth_high | at most 20 MHz | 10.65 / 8.31 MHz | 16.96 / none | 8.01 / 7.65 MHz | model, model bench |
| peaking | at most 2 dB | 0.90 / 1.19 dB | 0.71 / none | 1.52 / 1.54 dB | model, model bench |
| jitter (estimate) | at most 5 ps | 1.25 / 1.33 ps | 1.60 / none | 1.02 / 1.03 ps | model estimate, model bench |
| relock | at most 10 ps | 0.81 / 2.44 ps | 1.28 / none | 1.48 / 0.39 ps | model, model bench |
| cold_start (stretch) | 4 us | 6.22 / 6.94 us | 7.85 / none | 7.27 / 6.46 us | model, model bench |
| lock_corners | locked | yes / yes | yes / none | yes / yes | settling run and ten-cycle check, loop bench |
| power | at most 12 mW at tt | 2.36 / 2.40 mW | | | schematic, ten-cycle check |
| model_agreement | at most 20 % | 10.0 / 50.0 % (missed) | 0.0 / none | 42.9 / 8.3 % | model against the settling run, loop bench |

## Using it

The project needs these tools on the PATH: ngspice 45 with the BSIM-CMG OSDI model of the kit, xschem, Verilator 5, Icarus Verilog, OpenVAF, g++, Yosys and OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME, Python 3 with numpy, and `signoff`, the sign-off command that judges every row of the specification. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, two commands do the set-up and the work (each installs scipy, matplotlib and pytest from PyPI on first use):

```
make loop CORNER=tt     # the whole loop on transistors from a 15 ps phase step: lock status, power, quadrature error
make test               # the tests of the measurement code, the fit and the models
```

| Target | What it does | CPU on one core |
|---|---|---|
| `make netlists` | netlists every cell in cells/ with xschem into build/netlist/ | seconds |
| `make flow-build` | the control logic through the stock OpenROAD flow on asap7 into build/flow/, which the flow and standby benches read (`FLOW_CORES=` sets its threads, one by default) | about 20 min |
| `make flow-from-cts` | the flow again over a placed build/flow from the clock tree on (the flow fault's rebuild, whose hold margin first acts there) | about 10 min |
| `make flow` | the flow bench on the routed logic: setup and hold slack at the slow and fast libraries with a 5 % derate, route violations, unconstrained endpoints, cell count and area | about 1 min |
| `make loop CORNER=tt` | the whole loop on transistors, calibrated in lock and then given a 15 ps phase step at the logic's gm code (the loop_direct bench, outside CI) | 47 min |
| `make loop-runs CORNER=tt` | the loop bench of the sign-off: the fit that the settling model reads, the settling run with the fitted ring and dividers, ten cycles on transistors, and the model comparison, at the gm code the logic sets | 33 to 41 min |
| `make benches CORNER=ss` | the block benches: ring, detector, divider, helper, bias, filter, standby, the clock buffer alone into the clock-tree loads, and the slip detector's margin | about 35 min |
| `make quad CORNER=tt` | ring and clock buffer at 4.5 GHz over 20 fixed-seed draws of a 15 mV threshold offset on every transistor, then a plot of the spread | 11 to 15 min |
| `make quad-device CORNER=tt` | the quad bench over the same 20 seeds with one 15 mV offset for each drawn device, shared by its split instances (outside CI, no row reads it) | 11 min |
| `make spur CORNER=ss` | the reference spur of the closed transistor loop at 4.0 GHz, read from the ring's edge times | 16 min |
| `make budget CORNER=tt` | the random-jitter estimate on the stored fit in tests/cases/budget_CORNER.json: the ring's ISF from charge kicks, .noise of the ring at its cycle points and of the sampler, gm, filter and bias, shaped by the fitted loop | 3 to 4 min |
| `make wireload` | every bench that a row names and a wire load reaches, at each row's own corners with every wire load at 1 and 2 times, then build/wireload/table.md with each row's figure, limit and margin at both; `BENCHES=`, `CORNERS=` and `JOBS=` narrow it | about 300 min |
| `make loopgain CORNER=ss` | the loop-gain bench of the bandwidth and peaking rows: the band map over all 32 bands, ring points at each N's lock in every band band search can keep, the Kvco count on the side the logic counts and the gm codes there, Kpd of those codes, and bandwidth and peaking at every N (the bench the gm-tail fault reruns) | LG_CPU |
| `make model CORNER=ff` | the model bench: block measurements, the fit (tuning of eight bands over vctrl and the other 24 once at vmid, Kpd of the gm codes at 4.0 GHz), cold start with band search, standby and wake on the hold path, and the jitter estimate | MB_CPU |
| `make model-case CORNER=tt` | the model's runs on a stored fit in tests/cases/, without the block benches | 2 to 3 min |
| `make logic`, `make reset` | the logic bench in Verilator and the reset test in Icarus | 40 s, 2 s |
| `make cosim` | builds the logic's d_cosim library and checks that it loads | 11 s |
| `make test` | pytest over tests/ | 5 s |
| `make signoff` | `signoff run signoff/tether.toml`, every bench that a row names, at tt, ss and ff, and the planted faults | about 370 min |
| `make datasheet` | not built yet; it exits with an error that says so | |

The CPU figures of the benches come from the sign-off run on ddc41bc. The machine ran the unchanged ring bench 1.26 times faster than in the run on 57f31c4, the slowest met so far. Each bench's time-out in signoff/tether.toml is two to three times its CPU on that slowest machine, so that a loaded machine does not fail it.

.ci/run installs the Python packages, checks the tools, netlists the cells, runs `make test`, builds the routed logic (`make flow-build` on two threads, its CPU printed apart) and then runs `signoff run signoff/tether.toml` whole. It prints the CPU time of the sign-off run summed over every process, and signoff/pending, and fails on SIGNOFF FAIL.

## Modes

| Mode | Ring | Filter | Helper pump | gm | Entered by |
|---|---|---|---|---|---|
| Off | held | preset to vmid | off | off | reset |
| Band search, Kvco count | running | preset (vmid, then two of vmid and vmid ± 50 mV) | off | off | bias settled (50 cycles) |
| Acquire | running | closed | on until the count has matched twice and quad has been quiet for 64 cycles | code 7 | band found, or a manual band or gm write |
| Locked | running | closed | off | calibrated code | 64 more quiet cycles with the helper off |
| Standby | latched (run low) | held, isolated | off, PFD and divider in reset | off | CTRL.standby set |
| Wake | released with divider and PFD on one refb edge | closed | off | code 7 for 25 cycles, then calibrated | CTRL.standby cleared |

In standby the sampler's buffers are disabled (samp_en), the bias's preset string is off (pre_en) while its core and ibhold stay on, and the pulser keeps running because refb clocks the logic's control register. One refb edge after the standby outputs are set, the logic gates refb off everywhere else with the kit's clock gate, and a write that clears CTRL.standby opens the gate before the next edge, so wake starts on the same edge as it would with a free-running clock. A loss of lock, a write of N, a band write with the manual bit clear, or a wake not locked within 2 us sends the sequencer back to band search. Only a standby entered in Locked ends in Wake. A standby entered earlier presets the filter and resumes at Acquire with the helper on, keeping the band and gm code, written or calibrated, and one entered during band search starts the search again. Every count that follows a preset of the filter, the first search step included, waits 64 reference cycles. Acquire times out after 4 us, tries the neighbour band once and then raises cal_fail.

The gm code is set from the Kvco count alone, taken on the side of vmid where the kept band will lock. The search's last count of that band at vmid (rising div edges over 64 reference cycles, target 64) picks the levels:

| Search count at vmid | Kvco windows |
|---|---|
| 65 or more (the band runs fast and locks above vmid) | vmid, then vmid + 50 mV, 512 cycles each |
| 64 (within one count of target) | vmid - 50 mV, then vmid + 50 mV, 256 cycles each |
| 63 or less (the band locks below vmid) | vmid - 50 mV, then vmid, 512 cycles each |

E is the count of divided-ring half periods at the lower level less the count at the upper one, and the code is GM_TARGET / (E / 2) rounded half up, with GM_TARGET = 51, clamped to 1 to 7. The count already carries 1/N, which cancels the 1/N of the detector gain (doc/notes/model-bandwidth-ss.md). The tuning curves bend, steeper above vmid at ss and flatter below it at ff, so a chord over the whole span misjudged the slope at the lock (doc/notes/kvco-count-side.md).

## Logic ports

| Port | Dir | Width | Function |
|---|---|---|---|
| refb | in | 1 | reference from the pulser; clocks everything except the div counters, and in standby only the reset synchroniser and the control register |
| rst_n | in | 1 | asynchronous active-low reset, released on the second refb edge |
| div | in | 1 | divided ring; clocks a Gray counter on each edge |
| lead, quad | in | 1 each | slip detector (ph0 and ph2 sampled); a quad change in Locked is a loss of lock |
| reg_we, reg_addr, reg_wdata | in | 1, 3, 8 | register write on refb |
| reg_rdata | out | 8 | combinational read of reg_addr |
| en | out | 1 | follows rst_n without a register; stays high in standby |
| run, rstb | out | 1 each | ring running; divider and PFD out of reset; always change on the same edge |
| gm_en, cp_en | out | 1 each | gm on in Acquire, Locked and Wake; helper pump on in Acquire |
| hold | out | 1 | filter isolated (standby only) |
| preset, pre_en, vsel | out | 1, 1, 2 | filter tied to vmid, vmid - 50 mV or vmid + 50 mV (vsel 0, 1, 2); pre_en equals preset |
| samp_en | out | 1 | sampler buffers on whenever the ring runs |
| band, gm, n | out | 5, 3, 5 | codes; reset values 16, 4, 16; gm is 7 in Acquire and for the first 25 cycles of Wake |
| locked, cal_fail, wake_fail | out | 1 each | status |

## Registers

| Addr | Name | Access | Contents | Reset | Bad value |
|---|---|---|---|---|---|
| 0 | CTRL | RW | bit 0 standby, bit 1 manual; bits 7:2 ignored and read 0 | 0 | none |
| 1 | N | RW | divide ratio; a good write starts band search | 16 | outside 12 to 18: ignored, N keeps its value, err set |
| 2 | BAND | RW | band in use; with manual clear a write starts a search, with manual set it keeps the code, presets the filter and goes to Acquire | 16 | above 31: ignored, err set |
| 3 | GM | RW | gm code in use; with manual clear it applies at once until the next calibration, with manual set it is kept and the loop goes to Acquire | 4 | 0 or above 7: ignored, err set |
| 4 | STATUS | RO | bit 0 locked, 1 cal_fail, 2 wake_fail, 3 err, 7:4 state | | write ignored, err set |
| 5 | KVCO | RO | E of the last Kvco count (the lower level's count less the upper one's, in half periods of div, over the windows of the table in Modes), clamped to 0 to 255 | 0 | write ignored, err set |
| 6 | PHASE | RO | bit 0 lead, bit 1 quad (synchronised; in standby, as they were when the clock was gated) | | write ignored, err set |
| 7 | none | RO | reads 0 | | write ignored, err set |

Writes of N, BAND or GM in standby are refused and set err, which the next good write clears. wake_fail is cleared at the next standby entry, and cal_fail by the next N or BAND write or the next lock. The state codes are Off 0, Search 1, Neighbour 2, Kvco 3, Preset 4, Acquire 5, Locked 6, Standby 7, Wake 8 and Fail 9.

## Cell ports

| Cell | Ports |
|---|---|
| ring | vdd vss vctrl band0-4 run ph0-ph7 (the header gate is the filter's vtune) |
| ringload | vdd vss en ph0-ph7 (en is samp_en, which foots the sampler dummies in standby) |
| clkbuf | vdd vss ph1 ph5 ph3 ph7 en ck_i ck_ib ck_q ck_qb |
| pulser | vdd vss ref en pulse pulseb refb |
| sampler | vdd vss inp inn pulse pulseb en vsp vsn (en low turns off the first stages' footers) |
| gm | vdd vss vsp vsn pulse gm0-2 ibias en iout |
| filter | vdd vss iin vctrl vtune hold preset vsel0 vsel1 vmid vlo vhi ibhold (vtune drives the ring's header gate and is held at the buffered vctrl in hold) |
| divider | vdd vss ck n0-4 rstb div |
| pfd | vdd vss ref div rstb up dn |
| cp | vdd vss up dn en ibias out |
| slipdet | vdd vss refb ph0 ph2 lead quad |
| bias | vdd vss en pre_en ibgm ibcp ibhold vmid vlo vhi (pre_en switches the preset string, en the core and the gm and charge-pump copies) |

## What is still open

Every row of the specification that is not met, and every part that is not built, stands in signoff/pending with its reason. The main ones are bandwidth_high and peaking at ss, model_agreement at ff and the datasheet. Judged at every N on measured lock points, the loop at ss reaches 25.5 MHz and 2.6 dB at N = 14, because its bands near 4 GHz are 7 to 8 % apart and the count that sets the gm code is a chord at vmid that the lock can sit 60 to 75 mV away from. Counting Kvco on the lock's side of vmid and a finer band plan at the fast end are the two changes proposed, and neither is made yet (doc/notes/bandwidth-every-n.md). The loop bench still takes its Kvco count from the three-point fit, which at ss gives code 4 alone where the measured points allow 4 or 5. The sign-off run's CPU sum is over the budget of about 200 minutes, and the recorded attempts show it out of reach with the present benches (doc/notes/ci-cpu-budget.md). With one offset for each drawn device the quadrature is 10.44 degrees at tt (make quad-device). With every wire load doubled the pulse widens enough to stop the fit at ss (Wire loads). The jitter estimate leaves out the pulser, the reference and the clock buffer, white and 1/f alike, and the gate noise of the loads on the ring nodes. The cells are still drawn as grids of devices joined by labels, except the ring, ringload, sampler, bias and filter, which are wired schematics.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic a leaf block, and the child cells of the ring (ring_stage, ring_bank) and the clock buffer (clkbuf_chain), whose netlists their parents carry, so only the parents are listed in signoff/tether.toml; the project's nfet and pfet symbols (the split ones show m) and kit flip-flop symbols in cells/sym/; netlist_diff.py, which compares a redrawn cell's netlist with the one before (--flat flattens subcircuits and expands m); and draw_ringload.py, which writes ringload.sch |
| loop/ | tether.sp, the SPICE top that wires the leaf cells; the clock-tree load model; behavioural stand-ins used by the loop bench's settling run |
| rtl/, tb/ | the control logic, its self-checking Verilator bench and the Icarus reset test |
| benches/ | command benches run by signoff, the fit (fit.py), the jitter runs (jitter.py), the wire-load table (wireload.py) and the shared measurement code (measure.py, spice.py) |
| model/ | loop.py, the linear loop in the form of its equations; budget.py, the jitter estimate; the behavioural loop (ring.va, detector.va, tether_b.sp, the d_cosim wrappers) and its runs (behavioural.py, tuning.py) |
| signoff/ | tether.toml, the locked limits tether.limits.toml, and pending |
| flow/ | the stock OpenROAD-flow-scripts configuration of the logic (config.mk, run.sh, the hook that repairs timing after the clock tree), its SDC, and the openroad scripts that time it and take its standby power |
| doc/ | design_review.rst, crossings.md (block runs at the corner crossings), jitter.md (how the jitter estimate is made), notes on design failures in doc/notes/, and PNG plots with the scripts that make them in doc/plots/ |
| tests/ | pytest for the measurement code, the fit and the models; cases/, fixtures/ and faults/ |

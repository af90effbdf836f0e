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

The ring's band bank and the pulser were revised after the run that the table below comes from, so its ring, detector, loop-gain, loop and slip-margin rows describe the design before the revision. Every node of the bank behind an off switch now returns through a hold resistor to a level line at 0.47 vdd (doc/notes/ring-bank-hold-level.md), and the pulser's width is set by its own load (doc/notes/pulser-own-load.md). No `signoff run` has been made on the revised design yet. The single bench runs made on it (`signoff sim`, schematic, outside CI) gave these figures:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| range_low, range_high | 1.41, 8.21 GHz | 0.83, 6.09 GHz | 2.46, 10.53 GHz | ring bench on ca46a4e |
| range_high and range_low with every wire load doubled |  | 5.67 GHz (top) | 2.46 GHz (bottom) | ring bench on 6fbdff8 |
| band_overlap | 172 % | 75 % | 244 % | ring bench on ca46a4e |
| band and Kvco at 4.0 GHz | 13, -3.76 GHz/V | 6, -3.09 GHz/V | 22, -3.33 GHz/V | ring bench on ca46a4e |
| worst move of the ring more than 20 ns after a start from 0 V and after a band change (ring_settle, own row, at most 100 ppm) | 0.42 ppm | 2.22 ppm | 0.28 ppm | ring bench on ca46a4e |
| worst move of the ring more than 20 ns after a release from the standby operating point (settle_release_ppm, folded into ring_settle) | 0.57 ppm | 0.20 ppm | 0.37 ppm | ring bench on ca31188 |
| pulse width, wscale 1 and 2 | 38.9, 42.0 ps | 51.3, 56.0 ps | 30.6, 32.7 ps | detector bench on 8ca82e3 |
| slipmargin_setup, slipmargin_hold | 56.1, 70.0 ps | 65.4, 68.9 ps | 52.7, 72.3 ps | slip-margin bench on 5bfc273 |
| bandwidth_low, bandwidth_high, peaking | 7.36, 12.58 MHz, 0.95 dB | 8.87, 17.18 MHz, 1.00 dB | 5.58, 8.74 MHz, 1.60 dB | loop-gain bench on 30ff697 (2.03 dB at ff on 4a85432) |
| loop bench: settling runs locked at gm codes 3 and 4; model_agreement | yes; 7.7 % |  |  | loop bench on c56c9d8 |
| ten-cycle check: span of its held cycles, correction ratio (loop_check_ratio), lock rows | 1.11 ps; 1.095; locked | 1.25 ps; 0.677 (missed); not locked | 0.41 ps; 0.908; locked | loop bench on 6e0cba5 |
| worst I-to-Q error over 20 mismatch draws at 4.5 GHz (quadrature), and with nominal devices | 3.81 deg, 1.32 deg | 5.48 deg (missed), 3.13 deg | 2.83 deg, 0.31 deg | quad bench on 2dbd759 |
| reference spur at 4.0 GHz (ref_spur) |  | -55.7 dBc |  | spur bench on 2dbd759 |
| standby power, logic included (standby_power) | 52.9 uW |  |  | standby bench on 2dbd759 |
| jitter estimate; relock; cold start (stretch) | 1.22 ps; 2.52 ps; 10.0 us |  | 1.18 ps; 0.54 ps; 9.20 us | model bench on 2dbd759 (model estimate for the jitter) |
| ring's phase error after a release from the held bank's standby level, worst of three stops (the standby ring's restart alone); relock | 17.4 (13.1) ps late; 2.48 ps | 39.9 (36.3) ps late; 0.67 ps | 19.7 (12.5) ps late; 0.30 ps | model bench on 51c54e3 (schematic for the wake error, model for relock; doc/notes/wake-standby-level.md) |
| CPU of the ring, quad, spur, standby and loop benches | 12.1, 17.1, -, 4.6, 69.1 min | 11.6, -, 16.1, -, - min | 13.6 min (ring) |  | the runs above, beside other benches |

The standby power rose by about 24 uW with the bank's 20 kohm standby divider. The CPU row above was measured beside other benches. Run side by side on one machine, the ring bench at tt took 1.33 times as much CPU on the held bank as on the floating one (431.8 against 325.8 CPU-s), and its decks the same time points and iterations, so how far the sign-off's CPU sum now stands from its budget (ci-cpu-budget) is open until a whole run is measured. The lock rows now read the transistor check holding lock: held within 2 ps over its held cycles and its correction ratio within loop_check_ratio's limits (design review K1). At tt the check corrects the right way on the held bank, where it ran the wrong way on the floating one, but it had not reached its lock before its step, so both lock rows are missed there and stand in signoff/pending.

The figures below come from one `signoff run signoff/tether.toml` made by .ci/run on a clean clone of commit fc09052, which ended in SIGNOFF OPEN. fc09052 changed only documents after 426bbe8, and every row's figure came out as in the run on 426bbe8; only the CPU figures differ. The source column says where each figure comes from: the schematic (transistors with estimated wire loads, none from an extracted layout), the model (the behavioural loop in ngspice or model/loop.py, fed with gains that the same bench measured on the schematic), or the loop bench's settling run, in which the ring, divider, clock buffers, helper and slip detector are fitted stand-ins and the pulser, sampler, gm, filter and bias are transistors. ngspice devices are silent in a transient, so no figure here is a simulated random jitter. The jitter rows are judged on an estimate from the ring's ISF and device noise (doc/jitter.md). The kit's devices give 1/f noise in .noise, and the estimate carries it: the ring's through the ISF's mean, the ring header's through the ring supply, and the gm's at its 1 MHz level. In this run the ring's 1/f corner is 0.22 to 0.58 MHz over the corners, and the free ring's phase noise turns to 1/f^3 only below 12 to 29 kHz, far under the 1 MHz where the jitter band starts. The pulser, the reference, the clock buffer, the loads on the ring nodes and the sampler's 1/f noise below 1 MHz are not in the estimate (doc/jitter.md, What the estimate leaves out). Rows marked own row are the design's own, in signoff/tether.toml.

| Row or figure | tt (0.70 V, 25 C) | ss (0.665 V, 125 C) | ff (0.735 V, -40 C) | Limit | Source, run |
|---|---|---|---|---|---|
| lowest ring frequency (range_low) | 1.41 GHz | 0.83 GHz | 2.46 GHz | at most 3.0 GHz | schematic, ring bench |
| highest ring frequency (range_high) | 8.12 GHz | 6.01 GHz | 10.42 GHz | at least 4.5 GHz | schematic, ring bench |
| least band overlap (band_overlap) | 210 % | 82 % | 226 % | at least 30 % of a step | schematic, ring bench |
| band and Kvco at 4.0 GHz | 13, -2.58 GHz/V | 6, -2.43 GHz/V | 22, -3.06 GHz/V |  | schematic, ring bench |
| ring and clock buffer power at 4.0 GHz | 1.82 mW | 1.42 mW | 2.55 mW |  | schematic, ring bench |
| worst I-to-Q error over 20 mismatch draws at 4.5 GHz (quadrature) | 2.84 deg | 3.53 deg | 2.71 deg | at most 4 deg | schematic, quad bench |
| draws (quadrature_draws) | 20 | 20 | 20 | at least 20 | quad bench |
| threshold-offset sigma of every transistor instance (quadrature_sigma) | 15 mV | 15 mV | 15 mV | at least 15 mV | quad bench |
| band of the quad bench at 4.5 GHz (the one nearest mid vctrl, as band search keeps it) | 11 | 4 | 20 |  | quad bench |
| quadrature error, nominal devices, 4.5 GHz | 0.37 deg | 0.36 deg | 0.13 deg |  | schematic, quad bench |
| sigma of one I-to-Q spacing over the draws | 1.24 deg | 1.52 deg | 1.13 deg |  | schematic, quad bench |
| worst I-to-Q error with one offset for each drawn device, same 20 draws, 4.5 GHz | 8.22 deg | not run | not run |  | schematic, `make quad-device` on ca0ec19 (outside CI, no row reads it) |
| least -3 dB bandwidth over N = 12 to 18, every band the search can keep, both ends of the Kvco count (bandwidth_low) | 6.17 MHz | 10.40 MHz | 5.13 MHz | at least 4 MHz | model on ring points measured at each lock, loop-gain bench |
| greatest -3 dB bandwidth (bandwidth_high) | 15.21 MHz | 15.96 MHz | 10.02 MHz | at most 20 MHz | model on measured ring points, loop-gain bench |
| greatest peaking (peaking) | 1.06 dB | 0.79 dB | 1.70 dB | at most 2 dB | model on measured ring points, loop-gain bench |
| gm codes at N = 16 (both ends of the Kvco count), the per-N codes in the tables below | 2 to 3 | 3 to 4 | 2 to 3 |  | loop-gain bench, the logic's rule on measured ring points |
| Kpd at gm code 4, output 0.30 V, from its gain block (and from the wide sweep) | 0.598 (0.589) uA/rad | 0.655 (0.654) uA/rad | 0.619 (0.530) uA/rad |  | schematic, loop bench (gm fed from the bias cell) |
| random jitter, 1 to 100 MHz at 4.0 GHz (jitter, jitter_stretch) | 1.38 ps | 1.63 ps | 1.15 ps | at most 5 ps (stretch 4 ps) | model estimate from the ring's ISF and device noise, model bench |
| jitter by source: ring, detector and gm, filter, bias | 1.06, 0.18, 0.86, 0.01 ps | 1.37, 0.24, 0.85, 0.01 ps | 0.76, 0.16, 0.85, 0.01 ps | budget: ring 1.2, detector and gm 0.4, filter and bias 0.4 ps (the filter's share is over it at every corner, the ring's at ss) | model estimate, model bench |
| phase error 0.5 us after a 100 us standby (relock) | 0.64 ps | 0.47 ps | 0.48 ps | at most 10 ps | model, model bench |
| cold start to lock, band search included (cold_start, stretch) | 6.77 us | 8.75 us | 9.31 us | 4 us, gates nothing | model, model bench |
| ring's phase error after stop and release, worst of three stops | 26.1 ps late | 26.4 ps late | 29.6 ps late |  | schematic, ring on its filter cell in hold, model bench |
| 1/f corners: ring, ring header, and 1/f^3 of the free ring's phase noise | 0.38 MHz, 0.26 MHz, 17.6 kHz | 0.22 MHz, 0.16 MHz, 11.6 kHz | 0.58 MHz, 0.40 MHz, 28.5 kHz |  | model estimate from device noise, model bench |
| droop of the held filter in 100 us, worst over 0.20 to 0.40 V | 0.50 mV | 0.33 mV | 0.85 mV |  | schematic, model bench (standby leakage run) |
| reference spur at 4.0 GHz (ref_spur) |  | -53.2 dBc |  | at most -35 dBc at ss | schematic, spur bench |
| vctrl ripple at 250 MHz |  | 0.137 mV |  | budget 1.5 mV | schematic, spur bench |
| supply power in lock with clock-tree loads (power) | 2.36 mW |  |  | at most 12 mW at tt | schematic, ten-cycle check of the loop bench |
| standby power, logic included (standby_power) | 29.3 uW |  |  | at most 100 uW at tt | schematic and routed logic, standby bench |
| the logic's share of standby power | 12.6 uW, 43.0 % |  |  |  | routed logic (TT library, 0.7 V, 25 C) in a gate-level standby run, standby bench |
| loop locked after a 15 ps phase step (lock_typical, lock_corners) | yes | yes | yes | locked | settling run and ten-cycle check, loop bench |
| gm codes of the loop bench's runs, from the logic's rule at N = 16 on the fit's count | 2 and 3 | 3 and 4 | 2 and 3 |  | loop bench |
| lock point from the charge zero, after the fit's lock delay, settling run at each code and ten-cycle check | 8.4, 8.6; 7.9 ps | 11.3, 11.3; 9.4 ps | 5.4, 5.5; 4.7 ps |  | schematic detector with the settling run's stand-ins, and transistors, loop bench |
| settling to 2 ps of the lock held before the 15 ps step, settling run and model, at each code | code 2: 60, 56 ns; code 3: 44, 40 ns | code 3: 40, 36 ns (90 cycles); code 4: 32, 28 ns | code 2: 72, 244 ns (90 cycles); code 3: 52, 48 ns |  | settling run and model, loop bench |
| rms difference of the two error trajectories, % of the step, at each code | 3.3; 4.6 | 6.0; 4.5 | 9.9; 6.2 |  | settling run and model, loop bench |
| spread and drift over the last 20 cycles, at each code | 0.73, -0.60 ps; 0.26, 0.46 ps | 0.22, 0.44 ps; 0.50, 0.82 ps | 0.27, 0.47 ps; 0.30, 0.34 ps | 2 ps, 1 ps | settling run, loop bench |
| frequency error at the settling run's first edge | 0.2 ppm | 0.1 ppm | 9.5 ppm | 10 ppm | settling run, loop bench |
| divided edges in ten cycles, sign of the first corrections | 10, right | 10, right | 10, right |  | schematic, ten-cycle check of the loop bench |
| settling time, model against the settling run, worse code (model_agreement) | 9.1 % | 12.5 % | 238.9 % (missed) | at most 20 % | model against the settling run, loop bench |
| ten-cycle check: the ring's move over its six held cycles' last four, correction after the 10 ps step against the model's | 3.6 ps; -19.4 against 12.2 ps | 13.0 ps; -9.4 against 24.3 ps | 0.4 ps; 10.3 against 9.1 ps |  | schematic, ten-cycle check and model, loop bench |
| correction over ten cycles, transistors over model (loop_check_ratio, own row) | -1.59 (missed) | -0.38 (missed) | 1.13 | 0.7 to 1.3 | schematic and model, loop bench |
| worst duty error of the buffer outputs (buffer_duty, own row) | 1.50 % | 2.31 % | 1.32 % | at most 3 % | schematic, buffer bench |
| I-to-Q error the buffer adds (buffer_quadrature, own row) | 0.0002 deg | 0.0001 deg | 0.0002 deg | at most 0.5 deg | schematic, buffer bench |
| buffer and clock-tree loads at 4.0 GHz (buffer_power, own row) | 0.56 mW |  |  | at most 2.0 mW at tt | schematic, buffer bench |
| slip detector setup margin, least of N = 12 and 18 (slipmargin_setup, own row) | 59.6 ps | 65.4 ps | 56.1 ps | at least 42 ps | schematic, slip-margin bench |
| slip detector hold margin (slipmargin_hold, own row) | 68.9 ps | 68.9 ps | 68.9 ps | at least 45 ps | schematic, slip-margin bench |
| worst setup slack of the routed logic, 5 % derate (setup_slack) | 0.394 ns at the slow library, 0.593 ns at the fast |  |  | at least 0 | routed logic, flow bench |
| worst hold slack, 5 % derate (hold_slack) | 0.018 ns at the fast library, 0.062 ns at the slow |  |  | at least 0 | routed logic, flow bench |
| on-chip derate in the slack rows (flow_derate) | 5 % |  |  | at least 5 % | flow bench (the SDC) |
| detailed-route violations (route_violations) | 0 |  |  | 0 | routed logic, flow bench |
| unconstrained endpoints of 876 (unconstrained) | 0 |  |  | 0 | routed logic, flow bench |
| cells and cell area of the routed logic (without fill and taps) | 2450, 296.5 um2 |  |  |  | routed logic, flow bench |
| logic bench failures (logic_failures) | 0 |  |  | 0 | RTL, logic bench (Verilator) |
| logic bench checks (logic_checks) | 531 |  |  | at least 100 | RTL, logic bench |
| outputs unknown after reset (reset_unknown) | 0 |  |  | 0 | RTL, reset test (Icarus) |
| outputs checked (reset_outputs) | 35 |  |  | at least 1 | RTL, reset test |
| CPU of the loop bench, fit and model included | 30.2 min | 42.3 min | 42.4 min |  | loop bench |
| CPU of the model bench, jitter estimate included | 7.6 min | 7.6 min | 8.7 min |  | model bench |
| CPU of the loop-gain bench | 5.2 min | 5.3 min | 6.1 min |  | loop-gain bench |
| CPU of the ring and quad benches | 3.0, 5.7 min | 2.6, 4.6 min | 3.2, 7.1 min |  | ring and quad benches |
| CPU of the spur bench |  | 4.9 min |  |  | spur bench |
| CPU of the flow bench (the flow itself runs before the sign-off) | 0.1 min |  |  |  | flow bench |

The bandwidth and peaking rows are judged at every N from 12 to 18, in every band that band search can keep, at the gm codes of both ends of the Kvco count. The loop-gain bench maps all 32 bands at vmid on the schematic, runs each band that the search can keep at fine points around each N's lock, and takes the lock vctrl, the local slope and the count from those points. The count is taken on the side of vmid where the band will lock, as the logic takes it from band search's last count, and over the whole span for a band read on target. The closed-loop figures come from the linear loop model, with its filter solved as the loaded ladder, and the measured Kpd of each code the rule can set. The locked rows' own wording still says N = 12, 16 and 18; the bench judges every N. The tables below are the loop-gain bench's figures in the sign-off run on fc09052 (the same as on 426bbe8), printed by `python3 doc/per_n_table.py build/signoff/tether`. A second line at an N is the other band that the search can keep there, and the codes, bandwidth and peaking on the first line span both. Every lock lies between vlo and vhi. The least margin was peaking at ff, 1.70 dB at N = 13, within 15 % of its limit after three design changes. On the held band bank it rose to 2.03 dB (N = 15, a slow band locking 15 mV below vlo), and a fourth change, the gm code read from the chord bent to the lock, brought it to 1.60 dB, with 5.58 to 8.74 MHz at ff, 7.36 to 12.58 MHz at tt and 8.87 to 17.18 MHz at ss (doc/notes/bandwidth-every-n.md). The tables below have not been rerun on it.

At tt:

| N | band | lock vctrl | local slope | chord of the counted side | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 18 | 0.326 V | -2.41 GHz/V | -2.36 GHz/V | 20.18 | 2 to 3 | 7.61 to 11.83 MHz | 0.93 dB |
| 13 | 17 | 0.299 V | -2.01 GHz/V | -2.00 GHz/V | 15.81 | 3 to 5 | 8.54 to 15.21 MHz | 0.87 dB |
| 14 | 16 | 0.276 V | -1.65 GHz/V | -1.63 GHz/V | 11.98 | 3 to 5 | 6.17 to 10.83 MHz | 1.06 dB |
| 15 | 15 | 0.257 V | -1.79 GHz/V | -1.85 GHz/V | 12.64 | 2 to 4 | 7.87 to 12.25 MHz | 0.91 dB |
|  | 14 | 0.327 V | -3.10 GHz/V | -3.02 GHz/V | 20.65 |  |  |  |
| 16 | 13 | 0.305 V | -2.87 GHz/V | -2.57 GHz/V | 16.51 | 2 to 3 | 6.67 to 10.27 MHz | 1.01 dB |
| 17 | 12 | 0.279 V | -2.10 GHz/V | -2.03 GHz/V | 12.25 | 3 to 5 | 6.50 to 11.46 MHz | 1.02 dB |
| 18 | 11 | 0.277 V | -2.15 GHz/V | -2.15 GHz/V | 12.24 | 3 to 5 | 6.25 to 10.99 MHz | 1.05 dB |

At ss:

| N | band | lock vctrl | local slope | chord of the counted side | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 11 | 0.305 V | -1.79 GHz/V | -1.82 GHz/V | 14.77 | 3 to 4 | 11.20 to 15.45 MHz | 0.72 dB |
| 13 | 10 | 0.267 V | -1.48 GHz/V | -1.44 GHz/V | 10.76 | 4 to 5 | 11.30 to 14.35 MHz | 0.61 dB |
| 14 | 9 | 0.249 V | -1.21 GHz/V | -1.44 GHz/V | 9.96 | 5 to 6 | 10.47 to 12.66 MHz | 0.61 dB |
| 15 | 8 | 0.241 V | -1.47 GHz/V | -1.57 GHz/V | 10.16 | 3 to 6 | 12.02 to 14.38 MHz | 0.61 dB |
|  | 7 | 0.323 V | -2.59 GHz/V | -2.47 GHz/V | 15.98 |  |  |  |
| 16 | 6 | 0.304 V | -2.47 GHz/V | -2.52 GHz/V | 15.27 | 3 to 4 | 11.64 to 15.96 MHz | 0.79 dB |
| 17 | 5 | 0.294 V | -2.47 GHz/V | -2.28 GHz/V | 13.03 | 3 to 4 | 10.82 to 15.02 MHz | 0.67 dB |
| 18 | 4 | 0.293 V | -2.53 GHz/V | -2.32 GHz/V | 12.52 | 3 to 4 | 10.40 to 14.51 MHz | 0.62 dB |

At ff:

| N | band | lock vctrl | local slope | chord of the counted side | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 30 | 0.278 V | -1.22 GHz/V | -1.36 GHz/V | 12.27 | 2 to 5 | 5.75 to 7.02 MHz | 1.56 dB |
|  | 29 | 0.342 V | -2.69 GHz/V | -2.61 GHz/V | 23.52 |  |  |  |
| 13 | 28 | 0.269 V | -1.18 GHz/V | -1.45 GHz/V | 12.08 | 2 to 5 | 5.13 to 6.81 MHz | 1.70 dB |
|  | 27 | 0.348 V | -3.08 GHz/V | -2.81 GHz/V | 23.36 |  |  |  |
| 14 | 26 | 0.300 V | -1.81 GHz/V | -2.24 GHz/V | 17.30 | 3 to 5 | 5.54 to 9.21 MHz | 1.61 dB |
| 15 | 24 | 0.335 V | -2.94 GHz/V | -3.14 GHz/V | 22.59 | 2 to 3 | 5.63 to 8.50 MHz | 1.59 dB |
| 16 | 22 | 0.331 V | -3.10 GHz/V | -3.43 GHz/V | 23.11 | 2 to 3 | 5.56 to 8.39 MHz | 1.60 dB |
| 17 | 21 | 0.305 V | -2.37 GHz/V | -2.72 GHz/V | 17.28 | 3 to 5 | 5.95 to 10.02 MHz | 1.53 dB |
| 18 | 20 | 0.276 V | -1.71 GHz/V | -1.94 GHz/V | 11.65 | 2 to 5 | 5.37 to 7.18 MHz | 1.64 dB |
|  | 19 | 0.355 V | -4.48 GHz/V | -3.78 GHz/V | 22.69 |  |  |  |

The quadrature rows give every transistor instance its own threshold offset of 15 mV sigma, whatever its size, which reads as Pelgrom's law with 15 mV at 4 to 6 fins. Devices of 1 and 2 fins carry the same 15 mV, which is less than that law would give them. The ring's forward devices are drawn once with m = 12 (pmos, 6 fins) and m = 14 (nmos, 4 fins), and the quad bench writes each out as its instances, each with its own draw, so each forward device carries about 4 mV, and the row is met through that averaging. With one 15 mV draw for each drawn device instead, shared by its instances (`make quad-device`, commit ca0ec19, tt, schematic), the worst I-to-Q error over the same 20 draws is 8.22 degrees, with 12 of the 20 draws over the limit, against the row's 2.84 (doc/notes/quad-per-device.md).

The loop bench calibrates the closed deck with only the gm off to within 10 ppm. It then finds the lock point of each run in that run's own deck: with the gm on, the ring is held at four offsets about the fit's lock delay (for a later gm code and for the check, about the zero that the first settling run found), two reference cycles each, and the zero of the charge that enters the filter over the second cycle at each offset is where the loop holds lock (doc/notes/loop-lock-point.md). It lies 4.7 to 11.3 ps after the fit's lock delay. The settling run starts there, holds lock for 10 reference cycles and then moves every later reference edge 15 ps earlier. Its settling time, and the model's, run until the error stays within 2 ps of the lock each held before the step, and the bench prints the rms difference of the two error trajectories as a share of the step. Locked means the sampled phase errors of the last 20 reference cycles lie within 2 ps of their mean, a straight line fitted to them moves less than 1 ps over those cycles, and the run has settled. The loop bench runs at the gm code the logic sets at N = 16, from the corner's own Kvco count at both ends of its error; at every corner the two ends give two codes, and the bench runs each and the rows take the worse. Kpd at each code comes from its own gain block (doc/notes/kpd-one-method.md). A code whose model needs more than 40 cycles to settle runs 90 after the step, and so does a run that has not held lock by 40. The ten-cycle check on transistors is calibrated in the same way, started on its own charge zero, held there for six cycles and then stepped 10 ps. Its correction over the next ten cycles, less the trend of the held cycles, is divided by the model's from the same step (loop_check_ratio, own row, 0.7 to 1.3). On the bank as it was, with every block on transistors the ring slowed steadily after the deck started from zero, most at tt and ss, because the band bank's nodes behind off switches had no DC level of their own (doc/notes/ring-bank-floating-plates.md), so at tt and ss the check's ring left its lock while it was held and the ratio was missed. The bank now holds those nodes, and every loop deck starts them at their held level.

The direct run with every block on transistors costs more than 30 CPU-minutes a corner, so the specification's two runs stand in for it at every corner, and `make loop` keeps the direct run outside CI. It was run on the present ring, one gm code at a time (`benches/whole_loop.py --direct --gm-code C` in a signoff corner folder, on the code of 997ae43 and 1bc1419). At tt (code 3) and ss (code 4) the ring slid later every cycle from its lock, 1 to 20 ps a cycle, and slipped ring cycles, so neither locked; the band bank's off plates settling after the start moved the ring's load under it. It has not been run on the held bank. At ff (code 3) the run held its charge zero within 1.7 ps before the step and settled after the 15 ps step, and 40 cycles after it the error stayed within 0.47 ps with a drift of -0.06 ps, but 2.5 ps from the lock held before the step, so it was run again for 90 cycles, and that rerun was stopped before it finished. The settling run at tt is plotted in doc/plots/lock_tt.png, the tt tuning curves in doc/plots/tuning_tt.png, the quadrature spread in doc/plots/quadrature_tt.png, the phase noise by source in doc/plots/phase_noise_tt.png and the spur run in doc/plots/spur_ss.png, all from the run on 7498720 (each plot names it); they were not redrawn from the runs on 426bbe8 and fc09052, so the lock plot shows the settling run before it started from its charge zero.

The standby total at tt is the logic 12.6 uW, bias 10.1 uW (its core and ibhold, and the gm and charge-pump copies), pulser 3.4 uW (it keeps making refb), filter 1.1 uW, slip detector 1.0 uW, PFD 0.5 uW, sampler 0.2 uW and the rest under 0.2 uW together. The logic's figure is the routed netlist from the flow, simulated in Icarus with the kit's cell models over 1024 reference cycles in standby, and openroad's power report at the kit's TT library with that activity and the extracted parasitics. In standby refb still reaches the reset synchroniser, the control register and the kit's clock gate, and 10.7 uW of the 12.6 go to their part of the clock tree. Before the gate, refb clocked every flip-flop in standby, and the logic alone came to more than the standby limit (doc/notes/logic-standby-clock.md).

The routed logic comes from the stock OpenROAD-flow-scripts flow on asap7 (flow/, `make flow-build`), synthesised at the slow library and repaired at the slow and fast ones. The flow bench times it with the committed SDC (refb at 4 ns, div at 1.25 ns for the fastest band over N = 12, the div-to-refb crossing bounded by one div period, every port against refb) and a 5 % derate on cells and nets. The kit's libraries stand at their own conditions: slow 0.63 V and 100 C, fast 0.77 V and 0 C. In the run above the flow took 8.5 CPU-minutes on two threads before the sign-off began, and the flow fault rebuilt it from the clock tree on inside the sign-off.

The whole sign-off run took 226.2 CPU-minutes summed over every process, faults included, over the budget of about 200 (ci-cpu-budget in signoff/pending), and .ci/run took 71 minutes of wall time on eight cores with nothing else running. It ended in SIGNOFF OPEN, so it is not a sign-off: the spec check passed 30 of 32 items, and the two that failed, model_agreement at ff and loop_check_ratio at tt and ss, are on the pending list. The faults check caught all four planted faults: the gm-tail fault took bandwidth_low to between 2.89 and 3.97 MHz over the corners (2.89 MHz at ff), the slip-detector fault took slipmargin_setup to between 14.5 and 28.4 ps, the logic fault failed 3 checks of the logic bench, and the flow's hold margin written as -20 ps left the routed logic with -15.9 ps of hold slack at the fast library. The loop bench took 115.0 CPU-minutes over its three corners (126.2 on 426bbe8, 115.4 on 1435e9f, 62.9 on 7498720), the model bench 23.9, the gm-tail fault's three loop-gain runs 19.6, the quad bench 17.3, the loop-gain bench 16.5, the ring bench 8.8 and the spur bench 4.9. Every bench of the spec check took 9 to 23 % less CPU than in the run on 426bbe8 (ring 8.8 against 10.2, quad 17.3 against 22.4) with the same design and the same figures, while the gm-tail fault's loop-gain runs took 4 % more (19.6 against 18.9), so the 28 CPU-minutes less come from the machine, not from a cut. doc/notes/ci-cpu-budget.md has the figures of each run and the attempts made.

## Wire loads

Nothing analog is drawn on ASAP7, so the layout step is every estimated wire load doubled (wscale = 2, 0.30 fF a local net). The tables in this section predate the ring's segmented bank and 32 nm devices, the Kvco count on the lock's side and the bandwidth rows from the loop-gain bench, and `make wireload` has not been run on the present design (wireload-table-stale in signoff/pending). `make wireload` runs every bench that a row names at both wire loads and writes the margins of each row. The table below comes from `make wireload` on commit 6c5727d, with the quad bench run the same way (`signoff sim signoff/tether.toml quad --at wscale=1,2`) on the same code, all on the schematic. A margin is the distance to the limit, positive inside it.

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
| `make flow-build` | the control logic through the stock OpenROAD flow on asap7 into build/flow/, which the flow and standby benches read (`FLOW_CORES=` sets its threads, one by default) | about 8 min |
| `make flow-from-cts` | the flow again over a placed build/flow from the clock tree on (the flow fault's rebuild, whose hold margin first acts there) | about 8 min |
| `make flow` | the flow bench on the routed logic: setup and hold slack at the slow and fast libraries with a 5 % derate, route violations, unconstrained endpoints, cell count and area | about 1 min |
| `make loop CORNER=tt` | the whole loop on transistors, calibrated, started on its charge zero and then given a 15 ps phase step at each gm code the logic can set (the loop_direct bench, outside CI) | 47 min for one code on 8a503f6; on the floating bank it settled at ff and did not lock at tt and ss; not run on the held bank |
| `make loop-runs CORNER=tt` | the loop bench of the sign-off: the fit that the settling model reads, the settling run with the fitted ring and dividers, ten cycles on transistors, and the model comparison, at each gm code the logic can set | 30 to 43 min (on fc09052) |
| `make benches CORNER=ss` | the block benches: ring, detector, divider, helper, bias, filter, standby, the clock buffer alone into the clock-tree loads, and the slip detector's margin | about 35 min |
| `make quad CORNER=tt` | ring and clock buffer at 4.5 GHz over 20 fixed-seed draws of a 15 mV threshold offset on every transistor instance, then a plot of the spread | 5 to 7 min |
| `make quad-device CORNER=tt` | the quad bench over the same 20 seeds with one 15 mV offset for each drawn device, shared by its split instances (outside CI, no row reads it) | 4 min (on ca0ec19) |
| `make spur CORNER=ss` | the reference spur of the closed transistor loop at 4.0 GHz, read from the ring's edge times | 5 min |
| `make budget CORNER=tt` | the random-jitter estimate on the stored fit in tests/cases/budget_CORNER.json: the ring's ISF from charge kicks, .noise of the ring at its cycle points and of the sampler, gm, filter and bias, shaped by the fitted loop | 3 to 4 min |
| `make wireload` | every bench that a row names and a wire load reaches, at each row's own corners with every wire load at 1 and 2 times, then build/wireload/table.md with each row's figure, limit and margin at both; `BENCHES=`, `CORNERS=` and `JOBS=` narrow it | about 300 min |
| `make loopgain CORNER=ss` | the loop-gain bench of the bandwidth and peaking rows: the band map over all 32 bands, ring points at each N's lock in every band band search can keep, the Kvco count on the side the logic counts and the gm codes there, Kpd of those codes, and bandwidth and peaking at every N (the bench the gm-tail fault reruns) | 5 to 6 min |
| `make model CORNER=ff` | the model bench: block measurements, the fit (tuning of eight bands over vctrl and the other 24 once at vmid, Kpd of the gm codes at 4.0 GHz), cold start with band search, standby and wake on the hold path, and the jitter estimate | 8 to 9 min |
| `make model-case CORNER=tt` | the model's runs on a stored fit in tests/cases/, without the block benches | 2 to 3 min |
| `make logic`, `make reset` | the logic bench in Verilator and the reset test in Icarus | 40 s, 2 s |
| `make cosim` | builds the logic's d_cosim library and checks that it loads | 11 s |
| `make test` | pytest over tests/ | 5 s |
| `make signoff` | `signoff run signoff/tether.toml`, every bench that a row names, at tt, ss and ff, and the planted faults | about 226 min (on fc09052) |
| `make datasheet` | not built yet; it exits with an error that says so | |

The CPU figures of the benches come from the sign-off run on fc09052, except where the table names another run; `make benches`, `make budget`, `make model-case`, the logic, cosim and test targets keep figures from earlier runs and have not been timed on the present design. Each bench's time-out in signoff/tether.toml was set at two to three times its CPU in the run on 7498720 scaled by 1.65, the most that one machine has run an unchanged bench slower than another here, so that a loaded or slower machine does not fail it. In the run on fc09052 the time-outs are 2.6 (loop bench) to 4.7 (ring bench) times the CPU of each bench's slowest corner, more than three times where the machine ran fast; the logic, reset, flow and buffer benches, which take seconds, keep time-outs of 5 to 10 minutes.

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

E is the count of divided-ring half periods at the lower level less the count at the upper one. The tuning curves bend, flatter towards vlo and steeper towards vhi, so a chord over the whole span misjudged the slope at the lock (doc/notes/kvco-count-side.md), and even the chord of the counted side misjudges a lock near either end of it. The lower window also gives X, its half periods above the target (twice the window), which is 0 for a lock at the lower level and E for one at the upper level. The code reads the chord bent to the lock, E + b (X - E / 2), with b = KVCO_BEND / 4 = 0.5 for a half span and twice that for the whole span, and is 2 GM_TARGET over that slope rounded half up, with GM_TARGET = 51, clamped to 1 to 7. A lock in the middle of its span keeps the chord's code. The count already carries 1/N, which cancels the 1/N of the detector gain (doc/notes/model-bandwidth-ss.md). For example, at ff a band that reads slow at N = 15 and locks 15 mV below vlo counts E = 23.9 with X = -4.3, which bends to 15.8 and sets code 6 where the chord alone sets 4 (doc/notes/bandwidth-every-n.md).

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

Every row of the specification that is not met, and every part that is not built, stands in signoff/pending with its reason, and .ci/run prints that list. The band bank now holds its off nodes, so the ring settles within a few ppm after a start, a band change or a release, and the pulse width no longer follows the wire load. On the revised design the ten-cycle check at tt corrects the right way but too far (ratio 1.50) and had not reached its lock before its step, so loop_check_ratio and both lock rows are open there; model_agreement at ff (238.9 % in the run on fc09052) is open; the quadrature row misses at ss (5.48 deg), mostly from a systematic error that the revision brought (3.13 deg with nominal devices, cause not found yet); and the CPU of the sign-off has grown with the ring and is not yet measured. The wake run does not yet start from the held bank's standby level, and the direct run has not been run on the held bank. Cold start (9.31 us at ff) misses its 4 us stretch goal, which gates nothing. Peaking at ff reached 2.03 dB on the held band bank, and with the gm code bent to the slope at the lock it is 1.60 dB. With one offset for each drawn device the quadrature is 8.22 degrees at tt (`make quad-device`). The wire-load table below predates the present ring and pulser (Wire loads). The jitter estimate leaves out the pulser, the reference and the clock buffer, white and 1/f alike, and the gate noise of the loads on the ring nodes, and its filter share is over its budget at every corner (the ring's at ss), though the total stays within 1.7 ps. The datasheet is not built, and the cp, divider, gm, pfd and slipdet cells are still drawn as grids of devices joined by labels; the ring, its bank and level cell, the clock buffer, ringload, sampler, bias, filter and pulser are wired schematics.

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

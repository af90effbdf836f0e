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

The figures below come from one `signoff run signoff/tether.toml` made by .ci/run on a clean clone of commit f7f6ee4, on the held band bank, the pulser set by its own load and the gm code read from the Kvco chord bent to the lock. Every figure comes from the schematic (no analog block is laid out on ASAP7) or, where the source says so, from the behavioural model on figures measured on the schematic; random jitter is an estimate from the ring's ISF and device noise. That run ended in SIGNOFF FAIL only because two pending rows, loop_check_ratio and lock_corners, had nothing left to fail under them; the next commit, d63f0b7, removed them and changed nothing else. The spec check's other misses, quadrature at ss and model_agreement at ff, are on the pending list.


| Row or figure | tt (0.70 V, 25 C) | ss (0.665 V, 125 C) | ff (0.735 V, -40 C) | Limit | Source, bench |
|---|---|---|---|---|---|
| lowest ring frequency (range_low) | 1.41 GHz | 0.83 GHz | 2.46 GHz | at most 3.0 GHz | schematic, ring bench |
| highest ring frequency (range_high) | 8.21 GHz | 6.09 GHz | 10.53 GHz | at least 4.5 GHz | schematic, ring bench |
| least band overlap (band_overlap) | 172 % | 75 % | 244 % | at least 30 % of a step | schematic, ring bench |
| band and Kvco at 4.0 GHz | 13, -3.76 GHz/V | 6, -3.09 GHz/V | 22, -3.33 GHz/V |  | schematic, ring bench |
| ring and clock buffer power at 4.0 GHz | 1.96 mW | 1.54 mW | 2.76 mW |  | schematic, ring bench |
| worst move of the ring more than 20 ns after a start from 0 V, a band change and a release from standby (ring_settle, own row) | 0.34 ppm, 0.41 ppm, 0.45 ppm | 2.25 ppm, 1.00 ppm, 0.25 ppm | 0.20 ppm, 0.28 ppm, 0.23 ppm | at most 100 ppm | schematic, ring bench |
| worst I-to-Q error over 20 mismatch draws at 4.5 GHz (quadrature) | 3.81 deg | 5.48 deg (missed) | 2.83 deg | at most 4 deg | schematic, quad bench |
| draws (quadrature_draws) | 20 | 20 | 20 | at least 20 | quad bench |
| threshold-offset sigma of every transistor instance (quadrature_sigma) | 15 mV | 15 mV | 15 mV | at least 15 mV | quad bench |
| band of the quad bench at 4.5 GHz | 11 | 4 | 20 |  | quad bench |
| quadrature error, nominal devices, 4.5 GHz | 1.32 deg | 3.13 deg | 0.31 deg |  | schematic, quad bench |
| sigma of one I-to-Q spacing over the draws | 1.60 deg | 2.84 deg | 1.16 deg |  | schematic, quad bench |
| least -3 dB bandwidth over N = 12 to 18, every band the search can keep, both ends of the Kvco count (bandwidth_low) | 7.36 MHz | 8.87 MHz | 5.58 MHz | at least 4 MHz | model on ring points measured at each lock, loop-gain bench |
| greatest -3 dB bandwidth (bandwidth_high) | 12.58 MHz | 17.18 MHz | 8.74 MHz | at most 20 MHz | model on measured ring points, loop-gain bench |
| greatest peaking (peaking) | 0.95 dB | 1.00 dB | 1.60 dB | at most 2 dB | model on measured ring points, loop-gain bench |
| gm codes at N = 16, both ends of the Kvco count | 2, 5 | 2, 7 | 2, 6 |  | loop-gain bench, the logic's rule on measured ring points |
| Kpd at gm code 4, output 0.30 V, from its gain block and from the wide sweep | 0.595 uA/rad, 0.586 uA/rad | 0.668 uA/rad, 0.657 uA/rad | 0.597 uA/rad, 0.528 uA/rad |  | schematic, model bench |
| random jitter, 1 to 100 MHz at 4.0 GHz (jitter, jitter_stretch) | 1.10 ps | 1.42 ps | 1.18 ps | at most 5 ps (stretch 4 ps) | model estimate from the ring's ISF and device noise, model bench |
| jitter by source: ring, detector and gm, filter, bias | 0.94, 0.15, 0.55, 0.01 ps | 1.29, 0.18, 0.56, 0.02 ps | 0.76, 0.17, 0.90, 0.01 ps | budget: ring 1.2, detector and gm 0.4, filter and bias 0.4 ps | model estimate, model bench |
| phase error 0.5 us after a 100 us standby (relock) | 2.35 ps | 0.61 ps | 0.30 ps | at most 10 ps | model from the transistor wake run, model bench |
| cold start to lock, band search included (cold_start, stretch) | 10.01 us | 8.79 us | 9.20 us | 4 us, gates nothing | model, model bench |
| ring's phase error after a release from the bank's standby level, worst of three stops, and the standby ring's restart alone (ps late) | 17.4, 13.1 ps | 39.9, 36.3 ps | 19.7, 12.5 ps |  | schematic, model bench |
| 1/f corners: ring, ring header, and 1/f^3 of the free ring's phase noise | 0.39 MHz, 0.25 MHz, 11.7 kHz | 0.23 MHz, 0.15 MHz, 7.5 kHz | 0.57 MHz, 0.41 MHz, 30.5 kHz |  | model estimate from device noise, model bench |
| reference spur at 4.0 GHz (ref_spur) |  | -55.5 dBc |  | at most -35 dBc at ss | schematic, spur bench |
| vctrl ripple at 250 MHz |  | 0.055 mV |  | budget 1.5 mV | schematic, spur bench |
| supply power in lock with clock-tree loads (power) | 2.64 mW |  |  | at most 12 mW at tt | schematic, ten-cycle check of the loop bench |
| standby power, logic included (standby_power) | 53.0 uW |  |  | at most 100 uW at tt | schematic and routed logic, standby bench |
| the logic's share of standby power | 12.7 uW, 23.9 % |  |  |  | routed logic in a gate-level standby run, standby bench |
| gm codes of the loop bench's runs, from the logic's rule at N = 16 on the fit's count | 3, 4 | 5, 6 | 2, 2 |  | loop bench |
| settling to 2 ps of the lock held before the 15 ps step, settling run and model, at each code | code 3: 60, 64 ns (90 cycles); code 4: 52, 48 ns | code 5: 40, 32 ns (90 cycles); code 6: 36, 32 ns | code 2: 68, 188 ns (90 cycles) |  | settling run and model, loop bench |
| ten-cycle check: span of its held cycles | 1.11 ps | 0.89 ps | 0.41 ps | at most 2 ps | schematic, loop bench |
| ten-cycle check: correction after the 10 ps step, transistors and model | 9.7 ps, 8.8 ps | 7.2 ps, 9.8 ps | 6.8 ps, 7.5 ps |  | schematic and model, loop bench |
| correction over ten cycles, transistors over model (loop_check_ratio, own row) | 1.095 | 0.737 | 0.908 | 0.7 to 1.3 | schematic and model, loop bench |
| loop locked after a 15 ps phase step (lock_typical, lock_corners; 1 is locked) | 1 | 1 | 1 | locked | settling run and ten-cycle check, loop bench |
| settling time, model against the settling run, worse code (model_agreement) | 7.7 % | 20.0 % | 176.5 % (missed) | at most 20 % | model against the settling run, loop bench |
| rms difference of the two error trajectories, worse code, % of the step | 7.9 % | 10.4 % | 8.7 % |  | settling run and model, loop bench |
| worst duty error of the buffer outputs, the buffer driven by a modelled ring waveform (0 to 0.9 vdd, ramps of a sixth of a period, 200 ohm); driven by the transistor ring into the clock-tree loads it is over 3 % at ss (buffer_duty, own row) | 1.50 % | 2.31 % | 1.32 % | at most 3 % | schematic, buffer bench |
| I-to-Q error the buffer adds (buffer_quadrature, own row) | 0.0002 deg | 0.0001 deg | 0.0002 deg | at most 0.5 deg | schematic, buffer bench |
| buffer and clock-tree loads at 4.0 GHz (buffer_power, own row) | 0.56 mW |  |  | at most 2.0 mW at tt | schematic, buffer bench |
| slip detector setup margin, least of N = 12 and 18 (slipmargin_setup, own row) | 56.1 ps | 65.4 ps | 52.7 ps | at least 42 ps | schematic, slip-margin bench |
| slip detector hold margin (slipmargin_hold, own row) | 70.0 ps | 68.9 ps | 72.3 ps | at least 45 ps | schematic, slip-margin bench |
| worst setup slack of the routed logic at the slow and fast library, 5 % derate (setup_slack) | 0.364 ns, 0.581 ns |  |  | at least 0 | routed logic, flow bench |
| worst hold slack at the fast and slow library (hold_slack) | 0.018 ns, 0.061 ns |  |  | at least 0 | routed logic, flow bench |
| detailed-route violations (route_violations) | 0 |  |  | 0 | routed logic, flow bench |
| unconstrained endpoints (unconstrained) | 0 |  |  | 0 | routed logic, flow bench |
| cells and cell area of the routed logic | 2926, 343.3 um2 |  |  |  | routed logic, flow bench |
| logic bench failures (logic_failures) | 0 |  |  | 0 | RTL, logic bench (Verilator) |
| logic bench checks (logic_checks) | 552 |  |  | at least 100 | RTL, logic bench |
| outputs unknown after reset (reset_unknown) | 0 |  |  | 0 | RTL, reset test (Icarus) |
| outputs checked (reset_outputs) | 35 |  |  | at least 1 | RTL, reset test |
| CPU of the loop bench, fit and model included | 34.6 min | 41.6 min | 36.6 min |  | loop |
| CPU of the model bench, jitter estimate included | 10.6 min | 10.2 min | 10.6 min |  | model |
| CPU of the loop-gain bench | 5.9 min | 7.4 min | 8.1 min |  | loopgain |
| CPU of the quad bench | 7.0 min | 5.2 min | 7.9 min |  | quad |
| CPU of the ring bench | 7.0 min | 6.4 min | 8.3 min |  | ring |
| CPU of the spur bench |  | 6.5 min |  |  | spur |
| CPU of the slip-margin bench | 1.2 min | 1.2 min | 1.5 min |  | slipmargin |
| CPU of the standby bench | 2.4 min |  |  |  | standby |


A few figures come from single bench runs outside CI (`signoff sim`, schematic):

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| pulse width, wscale 1 and 2 | 38.9, 42.0 ps | 51.3, 56.0 ps | 30.6, 32.7 ps | detector bench on 8ca82e3 |
| range_high and range_low with every wire load doubled |  | 5.67 GHz (top) | 2.46 GHz (bottom) | ring bench on 6fbdff8, before the bank was held |
| worst I-to-Q error with one offset for each drawn device, same 20 draws, 4.5 GHz | 8.22 deg | not run | not run | `make quad-device` on ca0ec19 (no row reads it) |

The bandwidth and peaking rows are judged at every N from 12 to 18, in every band that band search can keep, at the gm codes of both ends of the Kvco count. The loop-gain bench maps all 32 bands at vmid on the schematic, runs each band that the search can keep at fine points around each N's lock, and takes the lock vctrl, the local slope and the count from those points. The count is taken on the side of vmid where the band will lock, as the logic takes it from band search's last count, and over the whole span for a band read on target; the logic then bends that chord towards the slope at the lock, from where the lock sits in the counted span (doc/notes/bandwidth-every-n.md, A fourth change). The closed-loop figures come from the linear loop model, with its filter solved as the loaded ladder, and the measured Kpd of each code the rule can set. The tables below are the loop-gain bench's figures in the sign-off run on f7f6ee4, printed by `python3 doc/per_n_table.py build/signoff/tether`. A second line at an N is the other band that the search can keep there, and the codes, bandwidth and peaking on the first line span both. The least margins are peaking at ff (1.60 dB at N = 15) and the greatest bandwidth at ss (17.18 MHz at N = 15, 14 % inside its limit).


At tt:

| N | band | lock vctrl | local slope | chord of the counted side | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 18 | 0.329 V | -2.60 GHz/V | -2.48 GHz/V | 21.21 | 2 | 8.27 MHz | 0.88 dB |
| 13 | 17 | 0.304 V | -2.16 GHz/V | -2.12 GHz/V | 16.74 | 3 | 9.21 MHz | 0.83 dB |
| 14 | 16 | 0.283 V | -1.86 GHz/V | -1.71 GHz/V | 12.55 | 4 to 5 | 9.56 to 12.58 MHz | 0.81 dB |
| 15 | 15 | 0.302 V | -2.62 GHz/V | -2.60 GHz/V | 17.79 | 3 | 9.78 MHz | 0.80 dB |
| 16 | 14 | 0.262 V | -1.81 GHz/V | -2.03 GHz/V | 13.01 | 2 to 5 | 7.83 to 10.26 MHz | 0.91 dB |
|  | 13 | 0.334 V | -3.77 GHz/V | -3.46 GHz/V | 22.23 |  |  |  |
| 17 | 12 | 0.318 V | -3.37 GHz/V | -3.57 GHz/V | 21.56 | 2 to 3 | 7.41 to 11.45 MHz | 0.94 dB |
| 18 | 11 | 0.319 V | -3.54 GHz/V | -3.73 GHz/V | 21.29 | 2 to 3 | 7.36 to 11.36 MHz | 0.95 dB |

At ss:

| N | band | lock vctrl | local slope | chord of the counted side | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 11 | 0.329 V | -2.30 GHz/V | -2.06 GHz/V | 16.67 | 2 to 3 | 8.87 to 15.04 MHz | 0.67 dB |
| 13 | 10 | 0.301 V | -2.02 GHz/V | -2.16 GHz/V | 16.13 | 3 to 4 | 11.95 to 16.36 MHz | 0.85 dB |
| 14 | 9 | 0.291 V | -1.98 GHz/V | -1.94 GHz/V | 13.47 | 4 | 14.86 MHz | 0.65 dB |
| 15 | 8 | 0.286 V | -2.02 GHz/V | -2.02 GHz/V | 13.06 | 4 to 5 | 14.10 to 17.18 MHz | 1.00 dB |
| 16 | 7 | 0.238 V | -1.60 GHz/V | -1.90 GHz/V | 11.53 | 2 to 7 | 8.95 to 16.12 MHz | 0.82 dB |
|  | 6 | 0.327 V | -3.09 GHz/V | -2.76 GHz/V | 16.74 |  |  |  |
| 17 | 5 | 0.319 V | -3.08 GHz/V | -2.88 GHz/V | 16.47 | 3 | 14.19 MHz | 0.60 dB |
| 18 | 4 | 0.316 V | -3.12 GHz/V | -2.99 GHz/V | 16.14 | 3 | 13.55 MHz | 0.57 dB |

At ff:

| N | band | lock vctrl | local slope | chord of the counted side | count | gm code | bandwidth | peaking |
|---|---|---|---|---|---|---|---|---|
| 12 | 30 | 0.278 V | -1.23 GHz/V | -1.37 GHz/V | 12.29 | 2 to 5 | 5.58 to 6.99 MHz | 1.60 dB |
|  | 29 | 0.342 V | -2.71 GHz/V | -2.64 GHz/V | 23.74 |  |  |  |
| 13 | 28 | 0.271 V | -1.23 GHz/V | -1.47 GHz/V | 12.21 | 2 to 6 | 6.41 to 7.68 MHz | 1.45 dB |
|  | 27 | 0.348 V | -3.13 GHz/V | -2.86 GHz/V | 23.76 |  |  |  |
| 14 | 26 | 0.302 V | -1.89 GHz/V | -2.28 GHz/V | 17.57 | 3 to 4 | 5.65 to 7.48 MHz | 1.58 dB |
| 15 | 24 | 0.336 V | -3.08 GHz/V | -3.22 GHz/V | 23.14 | 2 to 7 | 5.78 to 6.77 MHz | 1.56 dB |
|  | 25 | 0.246 V | -1.10 GHz/V | -1.66 GHz/V | 11.93 |  |  |  |
| 16 | 22 | 0.336 V | -3.35 GHz/V | -3.54 GHz/V | 23.86 | 2 to 6 | 5.89 to 7.23 MHz | 1.53 dB |
|  | 23 | 0.262 V | -1.43 GHz/V | -1.83 GHz/V | 12.33 |  |  |  |
| 17 | 21 | 0.313 V | -2.65 GHz/V | -2.81 GHz/V | 17.85 | 3 to 4 | 6.51 to 8.74 MHz | 1.43 dB |
| 18 | 20 | 0.287 V | -2.01 GHz/V | -2.03 GHz/V | 12.20 | 4 to 5 | 6.10 to 7.68 MHz | 1.50 dB |

The quadrature rows give every transistor instance its own threshold offset of 15 mV sigma, whatever its size, which reads as Pelgrom's law with 15 mV at 4 to 6 fins. Devices of 1 and 2 fins carry the same 15 mV, which is less than that law would give them. The ring's forward devices are drawn once with m = 12 (pmos, 6 fins) and m = 14 (nmos, 4 fins), and the quad bench writes each out as its instances, each with its own draw, so each forward device carries about 4 mV, and the row is met through that averaging. With one 15 mV draw for each drawn device instead, shared by its instances (`make quad-device`, commit ca0ec19, tt, schematic), the worst I-to-Q error over the same 20 draws is 8.22 degrees, with 12 of the 20 draws over the limit, against the row's 3.81 (doc/notes/quad-per-device.md).

The loop bench calibrates the closed deck with only the gm off to within 10 ppm. It then finds the lock point of each run in that run's own deck: with the gm on, the ring is held at four offsets about the fit's lock delay (for a later gm code and for the check, about the zero that the first settling run found), two reference cycles each, and the zero of the charge that enters the filter over the second cycle at each offset is where the loop holds lock (doc/notes/loop-lock-point.md). It lies 4.7 to 11.3 ps after the fit's lock delay. The settling run starts there, holds lock for 10 reference cycles and then moves every later reference edge 15 ps earlier. Its settling time, and the model's, run until the error stays within 2 ps of the lock each held before the step, and the bench prints the rms difference of the two error trajectories as a share of the step. Locked means the sampled phase errors of the last 20 reference cycles lie within 2 ps of their mean, a straight line fitted to them moves less than 1 ps over those cycles, and the run has settled. The loop bench runs at the gm code the logic sets at N = 16, from the corner's own Kvco count at both ends of its error; at every corner the two ends give two codes, and the bench runs each and the rows take the worse. Kpd at each code comes from its own gain block (doc/notes/kpd-one-method.md). A code whose model needs more than 40 cycles to settle runs 90 after the step, and so does a run that has not held lock by 40. The ten-cycle check on transistors is calibrated in the same way, started on its own charge zero, held there for six cycles and then stepped 10 ps. Its correction over the next ten cycles, less the trend of the held cycles, is divided by the model's from the same step (loop_check_ratio, own row, 0.7 to 1.3). On the bank as it was, with every block on transistors the ring slowed steadily after the deck started from zero, most at tt and ss, because the band bank's nodes behind off switches had no DC level of their own (doc/notes/ring-bank-floating-plates.md), so at tt and ss the check's ring left its lock while it was held and the ratio was missed. The bank now holds those nodes, every loop deck starts them at their held level, and the check's first calibration run lasts 15 ns from rest while every later run starts from the state of the run before (doc/notes/loop-check-calibration-ss.md). In the run above the check held within 1.11, 0.89 and 0.41 ps of its lock at tt, ss and ff, and its ratio was 1.095, 0.737 and 0.908.

The direct run with every block on transistors costs more than 30 CPU-minutes a corner, so the specification's two runs stand in for it at every corner, and `make loop` keeps the direct run outside CI. It was run on the present ring, one gm code at a time (`benches/whole_loop.py --direct --gm-code C` in a signoff corner folder, on the code of 997ae43 and 1bc1419). At tt (code 3) and ss (code 4) the ring slid later every cycle from its lock, 1 to 20 ps a cycle, and slipped ring cycles, so neither locked; the band bank's off plates settling after the start moved the ring's load under it. It has not been run on the held bank. At ff (code 3) the run held its charge zero within 1.7 ps before the step and settled after the 15 ps step, and 40 cycles after it the error stayed within 0.47 ps with a drift of -0.06 ps, but 2.5 ps from the lock held before the step, so it was run again for 90 cycles, and that rerun was stopped before it finished. The settling run at tt is plotted in doc/plots/lock_tt.png, the tt tuning curves in doc/plots/tuning_tt.png, the quadrature spread in doc/plots/quadrature_tt.png, the phase noise by source in doc/plots/phase_noise_tt.png and the spur run in doc/plots/spur_ss.png, all from the run on 7498720 (each plot names it); they were not redrawn from the later runs, so the lock plot shows the settling run before it started from its charge zero.

The standby total at tt is 53.0 uW: the ring 23.2 uW (the band bank's standby level divider), the logic 12.7 uW, bias 10.1 uW (its core and ibhold, and the gm and charge-pump copies), pulser 3.9 uW (it keeps making refb), filter 1.1 uW, slip detector 1.0 uW, PFD 0.5 uW, sampler 0.2 uW and the rest under 0.2 uW together. The logic's figure is the routed netlist from the flow, simulated in Icarus with the kit's cell models over 1024 reference cycles in standby, and openroad's power report at the kit's TT library with that activity and the extracted parasitics. In standby refb still reaches the reset synchroniser, the control register and the kit's clock gate, and 10.7 uW of the 12.7 go to their part of the clock tree. Before the gate, refb clocked every flip-flop in standby, and the logic alone came to more than the standby limit (doc/notes/logic-standby-clock.md).

The routed logic comes from the stock OpenROAD-flow-scripts flow on asap7 (flow/, `make flow-build`), synthesised at the slow library and repaired at the slow and fast ones. The flow bench times it with the committed SDC (refb at 4 ns, div at 1.25 ns for the fastest band over N = 12, the div-to-refb crossing bounded by one div period, every port against refb) and a 5 % derate on cells and nets. The kit's libraries stand at their own conditions: slow 0.63 V and 100 C, fast 0.77 V and 0 C. In the run above the flow took 13.6 CPU-minutes on two threads before the sign-off began, and the flow fault rebuilt it from the clock tree on inside the sign-off.

The whole sign-off run on f7f6ee4 took 259.6 CPU-minutes summed over every process, faults included, over the budget of about 200 (ci-cpu-budget in signoff/pending), and .ci/run took 74 minutes of wall time on eight cores; on CI's two cores it cannot finish within 120 minutes. The faults check caught all four planted faults: the gm-tail fault took bandwidth_low to 3.68, 2.23 and 3.14 MHz at tt, ss and ff, the slip-detector fault took slipmargin_setup to 26.0, 23.7 and 27.2 ps, the logic fault failed 3 checks of the logic bench, and the flow's hold margin written as -20 ps left the routed logic with -15.6 ps of hold slack at the fast library. The loop bench took 112.8 CPU-minutes over its three corners, the model bench 31.4, the gm-tail fault's loop-gain runs 23.3, the ring bench 21.7, the loop-gain bench 21.4, the quad bench 20.1, the flow fault 10.5 and the spur bench 6.5. doc/notes/ci-cpu-budget.md has the figures of each run and the attempts made.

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
| `make flow-build` | the control logic through the stock OpenROAD flow on asap7 into build/flow/, which the flow and standby benches read (`FLOW_CORES=` sets its threads, one by default) | about 14 min on two threads (on f7f6ee4) |
| `make flow-from-cts` | the flow again over a placed build/flow from the clock tree on (the flow fault's rebuild, whose hold margin first acts there) | about 8 min |
| `make flow` | the flow bench on the routed logic: setup and hold slack at the slow and fast libraries with a 5 % derate, route violations, unconstrained endpoints, cell count and area | about 1 min |
| `make loop CORNER=tt` | the whole loop on transistors, calibrated, started on its charge zero and then given a 15 ps phase step at each gm code the logic can set (the loop_direct bench, outside CI) | 47 min for one code on 8a503f6; on the floating bank it settled at ff and did not lock at tt and ss; not run on the held bank |
| `make loop-runs CORNER=tt` | the loop bench of the sign-off: the fit that the settling model reads, the settling run with the fitted ring and dividers, ten cycles on transistors, and the model comparison, at each gm code the logic can set | 35 to 42 min (on f7f6ee4) |
| `make benches CORNER=ss` | the block benches: ring, detector, divider, helper, bias, filter, standby, the clock buffer alone into the clock-tree loads, and the slip detector's margin | about 35 min |
| `make quad CORNER=tt` | ring and clock buffer at 4.5 GHz over 20 fixed-seed draws of a 15 mV threshold offset on every transistor instance, then a plot of the spread | 5 to 8 min (on f7f6ee4) |
| `make quad-device CORNER=tt` | the quad bench over the same 20 seeds with one 15 mV offset for each drawn device, shared by its split instances (outside CI, no row reads it) | 4 min (on ca0ec19) |
| `make spur CORNER=ss` | the reference spur of the closed transistor loop at 4.0 GHz, read from the ring's edge times | 6.5 min (on f7f6ee4) |
| `make budget CORNER=tt` | the random-jitter estimate on the stored fit in tests/cases/budget_CORNER.json: the ring's ISF from charge kicks, .noise of the ring at its cycle points and of the sampler, gm, filter and bias, shaped by the fitted loop | 3 to 4 min |
| `make wireload` | every bench that a row names and a wire load reaches, at each row's own corners with every wire load at 1 and 2 times, then build/wireload/table.md with each row's figure, limit and margin at both; `BENCHES=`, `CORNERS=` and `JOBS=` narrow it | about 300 min |
| `make loopgain CORNER=ss` | the loop-gain bench of the bandwidth and peaking rows: the band map over all 32 bands, ring points at each N's lock in every band band search can keep, the Kvco count on the side the logic counts and the gm codes there, Kpd of those codes, and bandwidth and peaking at every N (the bench the gm-tail fault reruns) | 6 to 8 min (on f7f6ee4) |
| `make model CORNER=ff` | the model bench: block measurements, the fit (tuning of eight bands over vctrl and the other 24 once at vmid, Kpd of the gm codes at 4.0 GHz), cold start with band search, standby and wake on the hold path, and the jitter estimate | 10 to 11 min (on f7f6ee4) |
| `make model-case CORNER=tt` | the model's runs on a stored fit in tests/cases/, without the block benches | 2 to 3 min |
| `make logic`, `make reset` | the logic bench in Verilator and the reset test in Icarus | 40 s, 2 s |
| `make cosim` | builds the logic's d_cosim library and checks that it loads | 11 s |
| `make test` | pytest over tests/ | 5 s |
| `make signoff` | `signoff run signoff/tether.toml`, every bench that a row names, at tt, ss and ff, and the planted faults | about 260 min (on f7f6ee4) |
| `make datasheet` | not built yet; it exits with an error that says so | |

The CPU figures of the benches come from the sign-off run on f7f6ee4, except where the table names another run; `make benches`, `make budget`, `make model-case`, the logic, cosim and test targets keep figures from earlier runs and have not been timed on the present design. Each bench's time-out in signoff/tether.toml was set at two to three times its CPU in the run on 7498720 scaled by 1.65, the most that one machine has run an unchanged bench slower than another here, so that a loaded or slower machine does not fail it. In the run on fc09052 the time-outs are 2.6 (loop bench) to 4.7 (ring bench) times the CPU of each bench's slowest corner, more than three times where the machine ran fast; the logic, reset, flow and buffer benches, which take seconds, keep time-outs of 5 to 10 minutes.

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
| cp | vdd vss up dn en ibias out (up sources into out and dn sinks from it; the top drives up from the PFD's dn, because Kvco is negative) |
| slipdet | vdd vss refb ph0 ph2 lead quad |
| bias | vdd vss en pre_en ibgm ibcp ibhold vmid vlo vhi (pre_en switches the preset string, en the core and the gm and charge-pump copies) |

## What is still open

Every row of the specification that is not met, and every part that is not built, stands in signoff/pending with its reason, and .ci/run prints that list. The band bank holds its off nodes, so the ring settles within a few ppm after a start, a band change or a release from standby, and the pulse width no longer follows the wire load. The whole loop holds lock at every corner on the transistor check's evidence. Two rows still miss: the quadrature at ss (5.48 deg), where the quad bench reads 3.13 deg with nominal devices and the cause of that reading is not found, and model_agreement at ff (176.5 %), where the model is not yet held before its step as the settling run is; at ss it sits at its limit (20.0 %). The sign-off's CPU is over its budget of about 200 minutes (CPU paragraph of Results), which CI's two cores cannot carry within 120 minutes of wall time. After a release from standby the ring comes back up to 39.9 ps late at ss, and the release delay in the standby controller is not yet moved by corner. The direct run has not been run on the held bank, and the wire-load table below predates the present ring and pulser (Wire loads). Cold start (10.0 us at tt) misses its 4 us stretch goal, which gates nothing. With one offset for each drawn device the quadrature is 8.22 degrees at tt (`make quad-device`). The jitter estimate leaves out the pulser, the reference and the clock buffer, white and 1/f alike, and the gate noise of the loads on the ring nodes, and its filter share is over its budget at every corner, though the total stays within 1.5 ps. The datasheet is not built, and the cp, divider, gm and pfd cells are still drawn as grids of devices joined by labels.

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

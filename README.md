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

Every analog block is a transistor schematic in cells/ on the kit's low-threshold devices, with ideal resistors and capacitors scaled by the corner and 0.15 fF of wire load on every local net. loop/tether.sp wires them and holds no device of its own. The logic is rtl/tether_ctrl.sv. The behavioural model in model/ runs the same logic through XSPICE d_cosim (Verilator) around a Verilog-A ring (OpenVAF) and a Verilog-A detector, each fitted at the corner to block runs made in the same bench.

## Results

RESULTS_INTRO

RESULTS_TABLE

RESULTS_NOTES

## Using it

The project needs these tools on the PATH: ngspice 45 with the BSIM-CMG OSDI model of the kit, xschem, Verilator 5, Icarus Verilog, OpenVAF, g++, Python 3 with numpy, and `signoff`, the sign-off command that judges every row of the specification. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, two commands do the set-up and the work (each installs scipy, matplotlib and pytest from PyPI on first use):

```
make loop CORNER=tt     # the whole loop on transistors from a 15 ps phase step: lock status, power, quadrature error
make test               # the tests of the measurement code, the fit and the models
```

| Target | What it does | CPU on one core |
|---|---|---|
| `make netlists` | netlists every cell in cells/ with xschem into build/netlist/ | seconds |
| `make loop CORNER=tt` | the whole loop on transistors, calibrated in lock and then given a 15 ps phase step (the loop_direct bench, outside CI) | about 60 min |
| `make loop-runs CORNER=tt` | the loop bench of the sign-off: fit, the settling run with the fitted ring and dividers, ten cycles on transistors, and the model comparison | 23 to 26 min |
| `make benches CORNER=ss` | the block benches: ring, detector, divider, helper, bias, filter, standby; it ends with an error because the buffer bench is not built yet | about 30 min |
| `make model CORNER=ff` | the model bench: block measurements, fit, bandwidth and peaking over N, cold start with band search, standby and wake | 6 to 7 min |
| `make model-case CORNER=tt` | the model's runs on a stored fit in tests/cases/, without the block benches | 2 to 3 min |
| `make logic`, `make reset` | the logic bench in Verilator and the reset test in Icarus | 40 s, 2 s |
| `make cosim` | builds the logic's d_cosim library and checks that it loads | 11 s |
| `make test` | pytest over tests/ | 5 s |
| `make signoff` | `signoff run signoff/tether.toml`, every bench that a row names, at tt, ss and ff, and the planted faults | SIGNOFF_CPU |
| `make budget`, `make wireload`, `make datasheet` | not built yet; each exits with an error that says so | |

.ci/run installs the Python packages, checks the tools, netlists the cells, runs `make test` and then `signoff run signoff/tether.toml` whole. It prints the CPU time of the sign-off run summed over every process, and signoff/pending, and fails on SIGNOFF FAIL.

## Modes

| Mode | Ring | Filter | Helper pump | gm | Entered by |
|---|---|---|---|---|---|
| Off | held | preset to vmid | off | off | reset |
| Band search, Kvco count | running | preset (vmid, then vmid ± 50 mV) | off | off | bias settled (50 cycles) |
| Acquire | running | closed | on until the count has matched twice and quad has been quiet for 64 cycles | code 7 | band found, or a manual band or gm write |
| Locked | running | closed | off | calibrated code | 64 more quiet cycles with the helper off |
| Standby | latched (run low) | held, isolated | off, PFD and divider in reset | off | CTRL.standby set |
| Wake | released with divider and PFD on one refb edge | closed | off | code 7 for 25 cycles, then calibrated | CTRL.standby cleared |

In standby the sampler's buffers are disabled (samp_en), the bias's preset string is off (pre_en) while its core and ibhold stay on, and the pulser keeps running because refb clocks the logic. A loss of lock, a write of N, a band write with the manual bit clear, or a wake not locked within 2 us sends the sequencer back to band search. Acquire times out after 4 us, tries the neighbour band once and then raises cal_fail.

The gm code is set from the Kvco count alone: E is the count of divided-ring half periods gained over two windows of 256 reference cycles at vmid - 50 mV and vmid + 50 mV, and the code is GM_TARGET / (E / 2) rounded half up, with GM_TARGET = 51, clamped to 1 to 7. The count already carries 1/N, which cancels the 1/N of the detector gain (doc/notes/model-bandwidth-ss.md).

## Logic ports

| Port | Dir | Width | Function |
|---|---|---|---|
| refb | in | 1 | reference from the pulser; clocks everything except the div counters |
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
| 5 | KVCO | RO | count at vmid - 50 mV less count at vmid + 50 mV, in half periods of div, clamped to 0 to 255 | 0 | write ignored, err set |
| 6 | PHASE | RO | bit 0 lead, bit 1 quad (synchronised) | | write ignored, err set |
| 7 | none | RO | reads 0 | | write ignored, err set |

Writes of N, BAND or GM in standby are refused and set err, which the next good write clears. wake_fail is cleared at the next standby entry, and cal_fail by the next N or BAND write or the next lock. The state codes are Off 0, Search 1, Neighbour 2, Kvco 3, Preset 4, Acquire 5, Locked 6, Standby 7, Wake 8 and Fail 9.

## Cell ports

| Cell | Ports |
|---|---|
| ring | vdd vss vctrl band0-4 run ph0-ph7 (the header gate is the filter's vtune) |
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

Every row of the specification that is not met, and every part that is not built, stands in signoff/pending with its reason. The main ones are the quadrature bench with mismatch draws, the reference spur bench, the jitter estimate, the wire-load run, the buffer and slip-margin benches, the stock OpenROAD flow for the logic with its slack and route rows, the datasheet, the layout fault and the second circuit fault. The cells are still drawn as grids of devices joined by labels, except the sampler, bias and filter, which are wired schematics.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic a leaf block, the project's nfet, pfet and kit flip-flop symbols in cells/sym/, and netlist_diff.py, which compares a redrawn cell's netlist with the one before |
| loop/ | tether.sp, the SPICE top that wires the leaf cells; the clock-tree load model; behavioural stand-ins used by the loop bench's settling run |
| rtl/, tb/ | the control logic, its self-checking Verilator bench and the Icarus reset test |
| benches/ | command benches run by signoff, the fit (fit.py) and the shared measurement code (measure.py, spice.py) |
| model/ | loop.py, the linear loop in the form of its equations; the behavioural loop (ring.va, detector.va, tether_b.sp, the d_cosim wrappers) and its runs (behavioural.py, tuning.py) |
| signoff/ | tether.toml, the locked limits tether.limits.toml, and pending |
| doc/ | design_review.rst, crossings.md (block runs at the corner crossings), notes on design failures in doc/notes/, and PNG plots with the scripts that make them in doc/plots/ |
| tests/ | pytest for the measurement code, the fit and the models; cases/, fixtures/ and faults/ |

# tether-clock

tether-clock is a sub-sampling PLL clock IP for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N = 12 to 18 and gives quadrature clocks from 3.0 to 4.5 GHz. It is designed in ASAP7 low-threshold FinFETs at 0.7 V ±5 %, from -40 to 125 C, as a pre-layout design on the kit's predictive models.

The phase detector samples the ring directly. A pulse of about 40 ps, cut from each rising reference edge, closes a sampling switch onto the complementary ring nodes ph0 and ph4 and gates a transconductor into a passive third-order filter. No divider sits in the phase path, so the detector and transconductor noise is not multiplied by N squared. Because such a detector would lock to any harmonic of the reference, a frequency-locked helper (TSPC divider, PFD and a dead-zone charge pump) pulls the ring in and then goes quiet.

```
 ref -> pulser --pulse--+---------------------+
          | refb        |                     |
          |        ph0/ph4 -> sampler -> gm --+--> filter --vctrl--+
          |                                       ^                |
          |   +----------------------------------------------+     |
          |   | ring: 4 pseudo-differential stages,           |<----+
          |   | PMOS header, 5-bit band bank, ph0..ph7        |
          |   +----------------------------------------------+
          |      ph1 ph3 ph5 ph7 |        ph2 |      ph0 ph2 |
          |   clkbuf -> ck_i ck_q ck_ib ck_qb  divider /N -> pfd -> cp (dead zone) -> filter
          +-------------------------------------------^            slipdet -> lead, quad
```

Every analog block is a transistor schematic in cells/ on the kit's low-threshold devices, with ideal resistors and capacitors scaled by the corner and 0.15 fF of wire load on every local net. loop/tether.sp wires them and holds no device of its own. The logic, the behavioural model and the jitter budget are not built yet, so the loop runs from preset codes (band, gm code 4, N = 16) with the helper's charge pump off.

## Results

The figures come from one `signoff run signoff/tether.toml` made by .ci/run on a clean clone of commit 2738d18. Every figure is from the schematic (transistors with estimated wire loads), none from an extracted layout and none from a behavioural model, except the two bandwidth figures, which come from model/loop.py fed with the gains that the same run measured. ngspice devices are silent in a transient, so no figure here is random jitter.

| Row or figure | tt (0.70 V, 25 C) | ss (0.665 V, 125 C) | ff (0.735 V, -40 C) | Limit | Run |
|---|---|---|---|---|---|
| lowest ring frequency (range_low) | 1.54 GHz | 0.91 GHz | 2.68 GHz | at most 3.0 GHz | ring bench |
| highest ring frequency (range_high) | 7.01 GHz | 4.92 GHz | 9.37 GHz | at least 4.5 GHz | ring bench |
| least band overlap (band_overlap) | 141 % | 98 % | 164 % | at least 30 % of a step | ring bench |
| band and Kvco at 4.0 GHz | 9, -1.84 GHz/V | 2, -2.50 GHz/V | 21, -1.82 GHz/V | | ring bench |
| loop locked at 4.0 GHz (lock_typical, lock_corners) | yes | yes | yes | locked | loop bench |
| phase error held over the last 20 cycles | 1.60 ps | 0.74 ps | 1.03 ps | 10 ps | loop bench |
| ring frequency error in lock | -41 ppm | -19 ppm | -25 ppm | 100 ppm | loop bench |
| start error, settling to 2 ps | 11.1 ps, 108 ns | 11.7 ps, 60 ns | 10.0 ps, 84 ns | | loop bench |
| supply power in lock with clock-tree loads (power) | 1.85 mW | 1.36 mW | 2.58 mW | 12 mW at tt | loop bench |
| quadrature error, nominal devices | 0.19 deg | 0.19 deg | 0.14 deg | (row needs mismatch draws) | loop bench |
| detector gain Kpd, gm code 4 | 0.607 uA/rad | 0.536 uA/rad | 0.457 uA/rad | | loop bench, detector charge sweep |
| -3 dB bandwidth and peaking at N = 16 | 8.2 MHz, 0.86 dB | 13.4 MHz, 0.52 dB | 4.8 MHz, 1.75 dB | 4 to 20 MHz, 2 dB | model/loop.py with the loop bench's Kpd and Kvco |
| CPU time of the loop bench | 59 min | 56 min | 75 min | 30 min | loop bench |

The loop starts from the band and vctrl that its own tuning measurement gives for 4.0 GHz, with the ring 10 to 12 ps late against its lock point, and runs 200 ns on transistors at a 4 ps step (3 ps at ff, where 4 ps stopped on a timestep error). Locked means the ring is within 100 ppm of 4.0 GHz and every sampled phase error stays within 10 ps of its mean over the last 20 reference cycles. The lock transient at tt is in doc/plots/lock_tt.png and the tt tuning curves in doc/plots/tuning_tt.png.

Every other row of the specification is still open and listed, with its reason, in signoff/pending: quadrature under mismatch, bandwidth and peaking from the behavioural model, jitter, relock, cold start, reference spur, standby power, the agreement of model and transistors, and the logic's bench, reset test and flow. The direct loop run needs more than 30 minutes at every corner, so the specification's two-run replacement is also listed there. The stretch rows (jitter_stretch, cold_start) are printed as unmet and gate nothing. That run on 2738d18 ended in SIGNOFF FAIL only because the pending list also named the two stretch rows, under which nothing fails; they have been taken off the list since, so the same figures give SIGNOFF OPEN, which is not a sign-off.

## Using it

The project needs these tools on the PATH: ngspice 45 with the BSIM-CMG OSDI model of the kit, xschem, Python 3 with numpy, and `signoff`, the sign-off command that judges every row of the specification. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, two commands do the set-up and the work (each installs scipy, matplotlib and pytest from PyPI on first use):

```
make loop CORNER=tt     # the whole loop on transistors at one corner: lock status, quadrature error
make test               # the tests of the measurement code and the loop model
```

| Target | What it does |
|---|---|
| `make netlists` | netlists every cell in cells/ with xschem into build/netlist/ |
| `make loop CORNER=tt` | the loop bench at one corner through `signoff sim` |
| `make benches CORNER=ss` | the block benches that exist (ring, detector, divider, helper, bias, filter) at one corner |
| `make test` | pytest over tests/ |
| `make signoff` | `signoff run signoff/tether.toml`, every bench at tt, ss and ff |
| `make model`, `make budget`, `make wireload`, `make datasheet` | not built yet; each exits with an error that says so |

.ci/run installs the Python packages, netlists the cells, runs `make test` and then `signoff run signoff/tether.toml` whole. It prints signoff/pending and fails on SIGNOFF FAIL.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one xschem schematic a leaf block, and the project's nfet, pfet and kit flip-flop symbols in cells/sym/ |
| loop/ | tether.sp, the SPICE top that wires the leaf cells; the clock-tree load model; behavioural stand-ins used to bring the loop up |
| benches/ | command benches run by signoff, and the shared measurement code (measure.py, spice.py) |
| model/ | loop.py, the linear loop in the form of its equations |
| signoff/ | tether.toml, the locked limits tether.limits.toml, and pending |
| doc/ | design_review.rst, crossings.md (block runs at the corner crossings), notes on design failures in doc/notes/, and PNG plots with the scripts that make them in doc/plots/ |
| tests/ | pytest for the measurement code and the model; cases/, fixtures/ and faults/ |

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

## Results

RESULTS_TABLE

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
| doc/ | design_review.rst and notes on design failures in doc/notes/ |
| tests/ | pytest for the measurement code and the model; cases/, fixtures/ and faults/ |

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and were given only the specification and the plan. Their task was to break it.
They worked concrete cases through it by hand and with cycle-by-cycle numpy
models of the loop, and they reported only faults that they could show with a
failing case. No circuit was simulated in the review. Where a finding rested on
device leakage, a one-transistor operating-point probe of nmos_lvt checked the
figures. Every finding was accepted, the plan was changed to the fix shown, and
no limit of the specification was eased. A second reading of the fixed plan
added four more cases (S1 to S4).

Findings
--------

The last column says which runs cover a case today and which cases no run
covers yet. Each of S1 to S4 gives its own status. The review of the first loop (F1 to F6) and the
faults that the behavioural model found (M1 to M4) and the findings of the
benches built after it (B1 to B5, W1, J1 to J3), the review of the logic, the model and the
corners (G1 to G7) and the logic's constraints (L1, L2) have tables of their own below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector gain formula was wrong. The pulse that gates the gm is the
       one the sampler tracks through, so the gm input sweeps about 1 rad of
       ring phase and clips at both ends. The gain is then
       2 Itail / (w Tref) = Itail / (pi N), which is 0.15 uA/rad at the draft's
       7.5 uA tail (30 % of the planned 0.5 uA/rad). The draft filter then gave
       3.8 to 4.2 MHz and 2.25 to 3.1 dB of peaking.
     - serious
     - The loop is sized on Kpd = Itail / (pi N) with a tail of about 25 uA at
       the middle code. The detector is linear over +-tau_p/2, and its gain is
       measured as charge per cycle against the sampling offset.
     - Covered now by the detector charge sweep at every corner, in the
       detector bench and in the loop bench.
   * - R2
     - The crossover was taken for the bandwidth. At tt the draft's 9 MHz
       crossover is a 14.3 MHz -3 dB bandwidth. With tau_p at 70 ps at ss it
       reaches 28 to 32 MHz, over the 20 MHz limit, and at ff with N = 12 the
       peaking is 2.3 to 3.0 dB.
     - serious
     - Crossover at 5 MHz with b = 50, which gives about 7 MHz at -3 dB. A loop
       gain from 0.7 to 2.0 times nominal holds the rows, and the gm code is set
       from a counted Kvco to keep it within 0.8 to 1.6 (see M2).
     - Covered by the model bench at every corner. It gives the -3 dB
       bandwidth of G/(1+G) from model/loop.py with the Kpd that it measures
       per gm code and output voltage, Kvco at the lock point, the sampling
       delay and the filter at the corner, over N = 12, 16 and 18. The gm code
       is the logic's own (see S1).
   * - R3
     - Relock could not pull in. The saturated detector corrects only
       Itail tau_p / Tref x R1 x Kvco, which is 1.35 MHz at tt and 0.85 MHz at
       ff against a 4 MHz droop in the draft. A start up to +-125 ps took 0.54
       to 2.3 us.
     - serious
     - The ring is stopped and released a fixed delay after a reference edge
       with its stages latched, so it restarts within +-16 ps. Droop is held to
       1 mV (2 MHz), the gm runs at its largest code for the first 25 cycles of
       wake, and the bias core stays on in standby.
     - Covered by the relock row of the model bench at every corner. The run
       starts from the wake error that the bench measures on the transistor
       ring and from the droop of the held filter at 125 C. The measured ring
       always restarts late, by 5 to 37 ps, not within +-16 ps, and the model
       still relocks to within 10 ps (doc/notes/wake-phase-late.md).
   * - R4
     - The droop budget could not be met. 2 mV in 100 us on 14 pF allows
       0.3 nA, while an off LVT fin at 125 C leaks 2.6 to 3.8 nA (probed). A
       preset switch and a compensated isolation switch with a 21 mV buffer
       offset still leak about half of that.
     - serious
     - Every device on vctrl is held in super cut-off (Vgs at -0.3 V or below,
       about 2 pA a fin, probed) through T-switches whose middle nodes are
       buffered. C1 is 45 pF and the budget is 1 mV.
     - Covered by the leakage run of the standby bench at 125 C: 0.50, 0.33
       and 0.85 mV in 100 us at tt, ss and ff, the worst over vctrl 0.20 to
       0.40 V. The run found gate current of the ring's header on vctrl
       (0.75 nA, 1.6 mV in 100 us), which the filter now takes onto vtune,
       a node of its own that is held in standby. Below 0.20 V the droop
       exceeds 1 mV, which is listed.
   * - R5
     - The PFD kept a full-period error over standby. Once the divider stops,
       the next refb edge sets UP and holds it, and turning the charge pump on
       at wake dumps about 19 fC (2.6 MHz).
     - serious
     - The PFD is held in reset through standby and released together with the
       divider. The charge pump stays off through wake.
     - Covered by the wake case of the logic bench (rstb low through standby,
       released on the edge that releases run, charge pump off through wake)
       and by the model's relock run.
   * - R6
     - The helper fought the sampling loop. A type-2 helper parks the divided
       edge at the edge of its dead zone, and about half the time the nearest
       sampled lock point then lies outside it. The 5 uA pump balances the
       saturated detector 60 ps off lock, and 19 to 31 of 60 cold starts in a
       cycle model never went quiet.
     - serious
     - The sequencer turns the helper's charge pump off once the count has
       matched for two windows and quad has been quiet for 64 cycles (see
       M1), keeps it off in lock and turns it on again after a slip.
     - Covered by every cold start of the logic bench (helper off before lock
       and off in lock) and by the model's cold start at every corner.
   * - R7
     - The sequencer had dead ends. A write of N from 16 to 12 in lock, or a
       search that ends next to a band edge, left Acquire or Locked with no exit
       and no status bit.
     - serious
     - Acquire times out after 4 us, tries the neighbour band once and then
       raises cal_fail. Loss of lock, a write of N or band, or a failed wake
       returns to band search, and the search ends with a neighbour check.
     - Covered by logic bench cases: N written from 16 to 12 in lock,
       searches that end on bands 0 and 31, an Acquire timeout followed by the
       neighbour band, a target that no band reaches (cal_fail, held), and a
       ring that does not tune.
   * - R8
     - The lock detector could not see slips. At ss a 10 MHz offset crosses
       the dead zone in 66 cycles while the count reads 64, so lock is declared
       while the loop slips every 100 ns. No port brought charge-pump activity
       to the logic.
     - moderate
     - A slip detector samples ph2 (constant in lock) and ph0 (the error sign)
       on refb. Lock needs the count within +-1 for two windows and no change
       of quad for 64 cycles.
     - Covered by the logic bench: a slip seen on quad alone, and a count
       error with quad held, each end lock. The planted fault that makes the
       loss-of-lock detector ignore quad is caught by the same bench.
   * - R9
     - The quadrature budget left out trip-point mismatch. The first clkbuf
       inverter's trip point moves by 10.6 mV sigma, which is 1.5 to 3.1
       degrees sigma per spacing at 4.5 GHz. Added to the ring's 1.5 degrees,
       the worst of 20 draws exceeds 4 degrees in most seeds.
     - serious
     - The budget is 0.8 degrees sigma each for ring and clkbuf, and the
       devices are built from enough instances, each drawing its own 15 mV.
     - Covered by the quad bench at every corner: 20 draws of a 15 mV
       threshold offset on each of the deck's transistors at 4.5 GHz. Before
       the split it missed (4.3 to 4.8 degrees). Each forward output of the
       ring is now 12 pmos instances of 6 fins and 14 nmos instances of 4
       fins, with the same sizes, and the row is met. The clock buffer alone
       gave 0.62 degrees sigma a spacing (doc/notes/quadrature-attempts.md).
   * - R10
     - The CPU time of the loop run was underestimated. 450 transistors at 40
       to 50 us a transistor a step, with steps near 1 to 2 ps, take 56 to 112
       minutes a corner. The draft also gave the start error as 30 ps in one
       place and 60 ps in another.
     - moderate
     - The run starts 15 ps from lock, inside the linear range, and lasts about
       250 ns at a 5 ps maximum step. If any corner needs more than 30 minutes,
       the specification's two-run replacement is used at every corner.
     - Measured, and the case held. The loop bench records its CPU time at
       every corner: 56 to 59 minutes at tt and ss in the first signoff run
       (about 32 of them the 200 ns closed-loop run at a 4 ps step), and 75
       minutes at ff, where the run steps at 3 ps. The two-run replacement now
       stands in the sign-off at every corner (F5).
   * - S1
     - The Kvco count is too coarse to set the gm code. At N = 16 and
       2 GHz/V the vmid +-50 mV step gives 3.2 counts in a 64-cycle window. A
       count that can be off by one spans a 2:1 range of Kvco, which uses up the
       whole 0.8 to 1.6 window.
     - serious
     - Count a fixed divide-by-4 tap of the ring in the two Kvco windows
       (12.8 counts), and judge bandwidth and peaking with the gm codes that
       both extremes of count error give.
     - Fixed in the logic with a longer window in place of the divide-by-4
       tap. The Kvco windows are 256 reference cycles and count both edges of
       div, so the count error is under one divided-ring period. At N = 12 and
       2 GHz/V the step gives about 34 half periods, and six cold starts of the
       logic bench counted within 3 % of the ideal. The model bench takes the
       gm codes of both count-error extremes at N = 12, 16 and 18. The longer
       windows cost the cold-start stretch row its 4 us.
   * - S2
     - The spur bench cannot see the sampler disturbing the ring. The 30 fF
       hold capacitors are switched onto ph0 and ph4 every reference cycle, and
       a 4.5 ps sawtooth of the ring's edges alone gives -35 dBc.
     - serious
     - The spur bench lets the transistor ring drive the sampler and takes the
       spur from the ring's edge times. If the row is missed, ph0 and ph4 are
       buffered, with matching dummies on the other nodes.
     - Handled. The sampler buffers each ring node, so the ring sees about
       1.5 fF instead of the hold capacitor. The spur bench runs the
       transistor ring, sampler, gm, filter, bias, divider, slip detector and
       charge pump in closed loop at ss and 4.0 GHz, with only the PFD stood
       in, and takes the spur from the ring's edge times (ref_spur). The vctrl
       ripple alone accounts for about -72 dBc, so most of what is left comes
       from the slip detector (B1).
   * - S3
     - The slip detector could sample ph2 right on its edge in lock. The ph0
       lock crossing sits at the pulse centre, and ph2 changes a quarter of a
       ring period either side of it. At ss the pulse centre can lag the refb
       edge by about that much, so quad toggles in a good lock.
     - serious
     - The slip detector is clocked from refb delayed to the ph0 lock crossing
       by a chain of the pulser's gate types. Its margin is checked at N = 12
       and 18 at every corner.
     - Fixed in the slip detector circuit, and covered by the slip-margin
       bench at every corner, which moves ph2 early and late around the
       sampling pulse's centre until quad changes, at N = 12 and 18 (own rows
       slipmargin_setup and slipmargin_hold). The planted fault that clocks
       the flip-flops from refb with the chain bypassed fails the setup row
       at every corner. The bench found that the chain lands about 5.6 ps
       before the pulse centre rather than on the lock crossing (B2).
   * - S4
     - A write of the band register starts a search that overwrites the band
       just written.
     - moderate
     - A manual bit covers band and gm code. With it set, a band write presets
       the filter, keeps the written codes and goes straight to Acquire. With it
       clear, the search owns both codes.
     - Covered by the logic bench. With the manual bit set, a band write and
       a gm write each kept the written code and locked through Acquire with
       no search. With it clear, a band write started a search.

Review of the first loop
------------------------

The first loop's netlists, benches and lock transient were read as at a design
review, and the two standby cases were shown with operating points of the
sampler and bias cells at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The sampler burned 190 uW with the ring stopped. Its AC-coupled,
       self-biased inverters settle at their trip point and drew 272 uA at tt.
     - serious
     - A 64-fin footer on samp_en in each first stage. The enabled lock point
       moved 0.28 ps and Kpd 0.4 % (detector bench, tt).
     - Standby bench: the sampler draws 0.23 uW in standby at tt.
   * - F2
     - The bias's preset string drew 157 uA (110 uW) whenever en was high.
     - serious
     - The string has its own enable, pre_en, which the logic raises only
       while it presets the filter. String and preset switches are sized so a
       50 mV preset settles to 1 mV in 124 ns at ss.
     - Standby bench (bias 10.1 uW in standby at tt, core and ibhold on) and
       the filter bench's preset settling.
   * - F3
     - The loop bench's start was not a phase step, and its lock test passed
       a loop that was still drifting.
     - serious
     - The calibration runs the closed deck itself with only the gm off
       (reference running, filter closed), because a held filter let the gm's
       output float and moved the start by about 140 ppm. It reaches 10 ppm
       and prints the error at the first edge. The loop then holds lock for
       12 cycles, and every later reference edge comes 15 ps earlier. Locked
       means the last 20 sampled errors lie within 2 ps of their mean and a
       fitted line moves less than 1 ps over them.
     - The loop bench at every corner: start errors of -1.2, -3.5 and 4.1 ppm
       and settling to 2 ps in 48, 32 and 60 ns at tt, ss and ff in its
       development runs.
   * - F4
     - The detector gain was measured with an ideal 6 uA bias, so the Kpd that
       sizes the loop missed the bias spread (+14 % at ss).
     - moderate
     - The charge sweep feeds the gm from the bias cell's ibgm, with the
       output held at 0.15, 0.30 and 0.45 V, for codes 1, 4 and 7. Kpd at ss
       rose from 0.609 to 0.687 uA/rad at code 4.
     - The model bench's measurements at every corner.
   * - F5
     - The loop bench took 56 to 77 CPU-minutes a corner.
     - serious
     - The direct run, calibrated properly, costs 6.7 CPU-seconds a simulated
       nanosecond at tt, so the specification's two runs take its place at
       every corner: the settling run with the fitted ring, divider, clock
       buffers and helper (pulser, sampler, gm, filter and bias on
       transistors), and ten reference cycles with every block on transistors
       started in lock, which show the count and the sign of the correction.
       The direct run stays as make loop, outside CI.
     - The loop bench's CPU time, printed at every corner (23 to 26 minutes in
       its development runs, fit and model included), and the sum that CI
       prints.
   * - F6
     - The crossing note read the bias's 0.63 and 1.71 as the loop gain's,
       but R1 moves with the same rscale as the bias resistor.
     - moderate
     - Rerun the crossings through the fitted model.
     - Covered once, outside CI, by the model bench at both crossings with R
       and C at 0.8 and 1.2 (doc/crossings.md). The loop gain stayed within
       0.77 to 2.32 times tt, because R1 cancels the bias resistor and only
       the temperature term remains, and every bandwidth, peaking and relock
       row was met.

Faults found by the model
-------------------------

The behavioural model, fitted to the block benches at each corner, found four
faults that no block bench could show.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Acquire left the ring outside the sampling loop's pull-in. The helper
       went off once the count had matched within one edge for two 64-cycle
       windows, which passes with the ring up to 1.6 % off, while the sampling
       loop alone pulls in about 250 ppm (R3). The ring was 0.76 % fast at ff
       and 0.3 % fast at ss when the helper went off, and neither corner
       locked within 10 us.
     - serious
     - Acquire runs the gm at code 7 and keeps the helper on until the count
       has matched twice and quad has been quiet for 64 cycles. Lock follows
       after 64 more quiet cycles with the helper off.
     - The model's cold start at every corner, and logic bench cases with a
       helper that leaves the ring 1.2 % fast or slow.
   * - M2
     - The gm code GM_TARGET / (N D) left the loop gain falling as 1/N,
       because the count D already carries 1/N. At ss and N = 12 the
       bandwidth was 21.3 MHz.
     - serious
     - The code is GM_TARGET / D rounded, with GM_TARGET = 51 and no N, so it
       cancels the 1/N of Kpd. At ss the bandwidth at N = 12 fell to 17.3 MHz.
     - The model bench's bandwidth and peaking rows over N = 12, 16 and 18 with
       the codes of both count-error extremes, and the fit and model tests.
   * - M3
     - The locked bit rises with the phase still swinging about 60 ps,
       because quad stays constant within a quarter ring period.
     - moderate
     - The relock run waits 150 cycles after the locked bit before standby
       and measures against the lock point. The lock detector itself still
       watches quad only.
     - The relock run's spread before standby.
   * - M4
     - The model's Kvco at the lock point was 16 to 28 % off on a coarse
       eight-band fit, because the band bank is not binary.
     - moderate
     - Each band has an effective code in the period model, and the band that
       holds the lock point is corrected to its own measured slope.
     - The model's Kvco at the lock point against the measured one, printed
       by the model bench.

Findings of the new benches and the jitter estimate
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The slip detector's flip-flops load ph2 (data input) and ph0 (through
       its inverter) differently in their two clock phases, which moves the
       ring's frequency at 250 MHz. With their clock tied low the spur at ss
       fell from -54.9 to -88 dBc (probe runs with the gm off).
     - moderate
     - None yet, because the spur row holds by about 18 dB. An inverter on
       ph2 like the one on ph0 would remove most of it, and no dummy load on
       a ring node may be clocked.
     - The spur bench at ss.
   * - B2
     - The slip detector's clock rises 5.5 to 5.7 ps before the sampling
       pulse's centre at every corner, not on the detector's lock crossing
       18 to 37 ps before it. In real lock at tt and N = 18 the hold margin
       is 41 ps instead of 69 ps.
     - moderate
     - The margin rows are judged with ph0 at the pulse centre and their
       limits carry the 37 ps. A bench that places ph0 at the detector's own
       zero needs a charge sweep at every corner.
     - The slip-margin bench; listed as open (slipdet-lock-centring).
   * - B3
     - The ring's nodes were loaded unequally. The loop had the clock buffer
       on the odd nodes only and nothing on ph6, and the ring bench's 3 fF
       and 1 fF stand-ins gave 1.39 degrees of nominal quadrature error at tt
       and 4.0 GHz.
     - moderate
     - The ringload cell gives all eight nodes the same gate and wire load as
       the loop's, and the ring bench places the loop's loads.
     - The ring bench's nominal quadrature error (0.27 degrees at tt in its
       development run) and the quad bench's nominal_error_deg.
   * - W1
     - With every wire load doubled the pulser's pulse widens from 44 to
       73 ps at tt and from 63 to 106 ps at ss. At ss the detector's charge
       curve then keeps no plateau, so the fit stops and the model and loop
       rows have no figure there.
     - serious
     - The pulser's delay chain must be sized so that gate load, not wire
       load, sets the pulse width. Not made yet. The fit now sweeps wider when
       a pulse outgrows its standard sweep, which serves tt.
     - make wireload; listed as open (wireload-pulse-width).
   * - J1
     - A single-device probe read no 1/f noise in .noise, even on a copy of
       the card with its flicker parameters raised, and the jitter estimate
       was said to hold white device noise only. That was wrong: the ring's
       own .noise at its cycle points shows 1/f noise (29.6 pA/rtHz at
       100 kHz into ph0 at tt against 8.9 white), which enters the estimate
       through the ISF's mean and the ring supply.
     - moderate
     - The estimate prints the jitter that a further 1 MHz 1/f corner in
       every ring device would add. It would reach 5 ps only with a corner
       near 0.8 GHz at ss. The bench now prints the ring's and the header's
       1/f corners and the 1/f^3 corner of the phase noise. The probe's deck
       was not kept; a flat density comes back only with no drain current or
       with the card's flicker terms zeroed, which is the likely cause
       (doc/notes/budget-flicker-noise-probe.md).
     - The model bench at every corner (ring_flicker_corner_mhz,
       ring_pn_flicker3_corner_khz). The pulser, reference, clock buffer and
       ring-node loads are left out, listed as open
       (jitter-sources-left-out).
   * - J2
     - The filter's share of the jitter estimate (thermal noise of R1 and R3)
       is 0.61 to 0.75 ps against the plan's 0.4 ps for filter and bias.
     - minor
     - None, because the total of about 1.0 to 1.5 ps lies well inside 5 ps.
     - The model bench's rj_filter_ps.
   * - J3
     - At ff with doubled wire loads one of the 24 frozen cycle points of the
       ring's .noise read thirteen orders of magnitude above the others, and
       the estimate printed 1.9e13 ps. At ss with nominal loads two points
       held ph7 1.4 mV below ground, where the kit's devices gave no
       operating point, and the estimate printed 1319 ps.
     - serious
     - The held levels are clipped to the rails, and a point whose operating
       point draws a supply current that is not finite or above 0.1 A fails
       the bench.
     - The model bench at every corner, and the ff case with doubled wire
       loads run again on commit 0b38fee (1.03 ps).
   * - B4
     - Ring decks with the loop's loads stopped on "timestep too small" at
       their largest step and were run again at 0.6 of it (18 of 32 sweep
       runs at tt). The quiet sampler's drive nodes carry about 1.2 fF and
       swing within one step, and the integration history that such a step
       leaves collapses the step a few steps later.
     - minor
     - Every deck with the loop's loads steps at most 4.5, 7.5 and 16 ps at
       ff, tt and ss. The retry stays, and the quad bench's tuning runs at ff
       still take it.
     - The ring, quad and model benches at every corner.
   * - B5
     - Kvco at 4.0 GHz was the chord that holds the target, which jumped by
       a fifth (-2.225 to -1.783 GHz/V at ff) when the target crossed a fine
       point. The jitter estimate shapes the ring's noise with it.
     - minor
     - The slope is interpolated between the chords' midpoints.
     - tests/test_measure.py; the ring and model benches.

Review of the logic, the model and the corners
----------------------------------------------

Once the logic, the standby states, the fitted model and the block benches were
in, the logic, the benches and the model were read again with one reviewer who
had no part in them. The model bench's own fit was read over every N, and one
ring run at ss checked a slope. The findings G1 to G7 are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Bandwidth and peaking were judged at N = 12, 16 and 18 on slopes read
       off a three-point fit of each band. Over every N that fit gave
       3.34 MHz at ss and N = 15, where the ring measured -1.04 GHz/V at
       0.212 V against the fit's -0.63 GHz/V at 0.187 V.
     - serious
     - The rows are judged at every N from 12 to 18, in every band the
       search can keep, at both ends of the Kvco count, on ring points
       measured at each lock. The fit's 3.34 MHz was the fit's, not the
       loop's. Measured, ss misses: the bands near 4 GHz are 7 to 8 % apart,
       so a kept band can lock 60 to 75 mV above vmid at -2.4 to
       -2.9 GHz/V against a counted chord of -1.7 to -1.9 GHz/V, and the
       loop reaches 25.5 MHz and 2.6 dB at N = 14. The band plan and the
       count's side were then changed (H1 below).
     - The loop-gain bench at every corner (per-N figures).
   * - G2
     - The loop bench and the model's settling run held gm code 4, where the
       logic sets 3 at tt and ff.
     - serious
     - Both take the code from the logic's rule on the corner's own count at
       N = 16, at both ends of its error, with Kpd and the lock delay
       measured at that code, and run each code where the ends differ.
       model_agreement at ff went from 42.9 to 23.5 % (sign-off run on
       ddc41bc); on the present ring the logic can set code 2 or 3 at every
       corner but ss (3 or 4), and at ff code 3 gives 26.7 % (sign-off run
       on 7498720).
     - The loop bench at every corner; model_agreement at ff listed as open.
   * - G3
     - A standby set in Preset or Acquire exited to Wake with the helper off,
       so a healthy part raised wake_fail after 2 us and searched again,
       overwriting a manual band.
     - serious
     - Wake follows only a standby entered in Locked. Otherwise the sequencer
       presets the filter and acquires with the helper on, keeping the band
       and gm code.
     - The logic bench: standby in Preset and in Acquire with and without
       the manual bit, and in Wake. The logic before the fix failed 3 to 6
       checks in each.
   * - G4
     - The jitter documents said the kit gives no 1/f noise in .noise. It
       does, with a corner near 1 MHz in a single device.
     - moderate
     - The documents now say what the estimate carries (the ring's 1/f
       through the ISF's mean, the header's through the supply, the gm's at
       its 1 MHz level) and what it leaves out. The estimate prints the
       ring's 1/f corner and the 1/f^3 corner of the phase noise.
     - The model bench at every corner; doc/jitter.md. The sources left out
       are listed as open (jitter-sources-left-out).
   * - G5
     - Band search's first count started 8 cycles after a preset, before the
       filter had settled.
     - moderate
     - Every count after a preset waits PRESET_SETTLE. The filter bench at
       ss gives a preset time constant of 26 to 31 ns and 110 to 150 ns to
       settle within 1 mV.
     - The logic bench: every count after a preset starts within 1 mV of
       its level, and a search from vctrl 0.45 V (55.1 mV left before the
       fix, 0.05 mV now).
   * - G6
     - The stop-and-release runs drove the ring's header gate from an ideal
       source, so the hold buffer's offset and the header's kick were not in
       the relock start.
     - moderate
     - The runs take vtune from the filter cell in hold, with hold and run
       switched on the same edges. The ring restarts 29.0, 28.8 and 24.7 ps
       late at tt, ss and ff, against 36.5, 36.1 and 31.5 ps before.
     - The model bench's wake runs at every corner. The vtune step at
       release is listed as open (wake-release-step).
   * - G7
     - The quadrature row gives each transistor instance 15 mV, and the
       ring's forward devices are split into 12 and 14 instances, so the row
       rests on how the schematic counts devices.
     - moderate
     - The README states the mismatch model. make quad-device draws one
       offset for each drawn device and gave 10.44 degrees at tt on
       5801658, against the row's 3.56; on the ring with the segmented bank
       it gives 8.22 degrees (ca0ec19), against the row's 2.84 (sign-off
       run on 7498720).
     - The quad bench in CI; make quad-device outside it; listed as open
       (quad-per-device).

Review of the loop at every N and of the loop bench's evidence
--------------------------------------------------------------

After bandwidth and peaking were judged at every N and the loop bench ran at
the logic's gm code, the netlists, benches, logic and plots were read again
with one reviewer who had no part in them, who checked the loop figures with
small loop models of their own. The findings H1 to H9 are below. H1, H5, H6
and H9 are fixed, H3, H4 and H8 are built and partly open, H2 is fixed with
the pulser's revision, and H7 is not made yet. The table says where each stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss only bands 0 to 6 served 3.0 to 4.5 GHz, 7 to 8 % apart, so the
       locks of N = 13 to 16 fell outside vlo to vhi and the loop reached
       25.5 MHz and 2.6 dB at N = 14. The top band reached 4.56 GHz at ss
       with every wire load doubled.
     - serious
     - A segmented band bank with steps close to equal in frequency ratio,
       the forward and cross devices at 32 nm, and the Kvco count on the
       side of vmid where the band locks (the whole span for a band read on
       target). The top band reaches 5.59 GHz at ss with every wire load
       doubled and the bottom 2.46 GHz at ff, every lock lies inside vlo to
       vhi, and the loop-gain bench gives 4.71 to 16.42 MHz and at most
       1.78 dB over the corners.
     - The ring and loop-gain benches at every corner; peaking at ff stays
       within 15 % of its limit and is listed as open (peaking-ff-margin).
   * - H2
     - The pulse width is set by the pulser's wire loads, so with every wire
       load doubled it widens from 44 to 73 ps at tt and 63 to 106 ps at ss.
     - serious
     - Three delay stages of 2-fin inverters, each loading its node with the
       gates of 20 + 20 fins of dummy devices, about 13 times its wire. The
       detector bench on 8ca82e3 gives 38.9, 51.3 and 30.6 ps at tt, ss and
       ff, and 6.9 to 9.2 % more with every wire load doubled (note "The
       pulser's width set by its own load").
     - The detector bench (tau_p_ps) at every corner, make wireload.
   * - H3
     - The fit places the detector's zero 4 to 9 ps early, so the settling
       run's step and the ten-cycle check start away from the lock the
       transistors hold, and the check cannot show the loop gain.
     - serious
     - Each run finds its lock point in its own deck from the charge per
       cycle into the filter over held ring offsets (6 to 9 ps after the
       fit's lock delay). The settling run and the check start there and
       hold it before their steps; the check is calibrated to 10 ppm, and its
       correction over ten cycles is divided by the model's from the same
       step (own row loop_check_ratio, 0.7 to 1.3). In the sign-off run on
       426bbe8 the ratio is 1.13 at ff. At tt and ss the transistor ring
       slows after its start faster than the loop can follow, so the ratio
       is missed there (note "Loop bench: starting from the lock the
       transistors hold"). The cause is the band bank's bottom plates behind
       off switches, which have no DC level of their own and settle over
       about 155 ns at tt (note "The band bank's off plates float"); the fix
       waits for the ring's revision. A later code and the check sweep
       about the zero that the first settling run found.
     - The loop bench; listed as open (tether:spec:loop_check_ratio,
       ring-start-drift, loop-direct-drift).
   * - H4
     - Settling is read against the mean of the last cycles while the loop
       is still in R1 C1's tail, most at ff.
     - serious
     - The settling run and the model are both read against the lock each
       held before the step, the model over 90 cycles, and the bench prints
       the rms difference of the two error trajectories. A run whose model
       needs more than 40 cycles runs 90 at once. At ff code 2 the model
       overshoots by 2.4 ps against the transistors' 1.3 ps and settles in
       192 ns against 68 ns, while the trajectories differ by 9.6 % of the
       step rms.
     - The loop bench; model_agreement at ff is listed as open.
   * - H5
     - The settling run's fitted ring drops the 4.0 GHz band's own anchor
       that the model applies.
     - moderate
     - The stand-in ring is built from the model's own anchored tuning
       (model/behavioural.py, anchored_tuning).
     - The loop bench's tests: the stand-in's frequency against the model's
       ring and against the band's measured points.
   * - H6
     - Kpd of the gm codes is measured by two sweeps that disagree at ff.
     - moderate
     - Every code a row reads comes from gain blocks that hold each ring advance for
       two cycles and read the second, code 4 included; the wide sweep's
       code 4 is printed beside it as a check (note "Kpd of every gm code by
       one method"). Code 3 is 75, 77 and 74 % of code 4 at ff, tt and ss.
     - The loop-gain, model and loop benches; the 3 ps step's 5 % at ff is
       listed as open (detector-fit-ff).
   * - H7
     - The first wake window takes its snapshot before the divider runs, so
       locked rises after about 196 cycles instead of 131.
     - moderate
     - Not made yet.
     - The logic bench.
   * - H8
     - The sign-off run took 370.9 CPU-minutes, about 200 minutes of wall on
       two cores against CI's 120.
     - serious
     - The bandwidth rows come from the loop-gain bench alone and the model
       bench measures only the codes at 4.0 GHz; the ring's and the clock
       buffer's split devices are drawn once with m = k, which the quad
       bench expands into their instances; the flow fault rebuilds from the
       clock tree on. The sign-off run on 7498720 took 155.7 CPU-minutes,
       the one on 1435e9f, with the lock-point sweeps and the check
       calibrated to 10 ppm, took 233.0, and the one on 426bbe8 254.5 on a
       slower machine, with later sweeps centred on the zero already found.
       The one on fc09052, the same design with documents changed, took
       226.2 on a faster machine.
     - The CPU sum that .ci/run prints; over the budget again and listed as
       open (ci-cpu-budget).
   * - H9
     - The linear loop took R3 C3 as an unloaded low-pass and read peaking
       low where the gain is high (2.98 against 2.57 dB at ss, N = 14, on
       the old band plan).
     - moderate
     - The model solves the filter as the loaded ladder. On the loop-gain
       bench's data from the sign-off run on 7498720 the peaking at ss rises
       from 0.59 to 0.79 dB and every row still meets its limit (note "Loop
       filter solved as the loaded ladder").
     - The loop-gain bench; the loop model's tests against hand values and
       a nodal solve of the ladder.

Review of the lock evidence and of the ring's band bank
-------------------------------------------------------

The loop bench's lock evidence, the ring's stage and bank, the model's settling
run and the notes on the lock point and the bank were read again with one
reviewer who had no part in them, on a clean clone of e412e72, and the off
current of a one-fin nmos_lvt at 0.3 V drain was simulated at each corner. The
findings K1 to K4 are below. K1, K2 and K4 are fixed; K3 belongs with the
whole-loop runs at every corner and is not made yet. K5 was found later, in the
helper, and is fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The lock rows read loop.locked, which the settling run (whose ring is
       a stand-in) and the ten-cycle check's count and detector sign set. In
       the sign-off runs on 426bbe8 and fc09052 the check's ring moved 3.6 and
       13.0 ps over its last four held cycles at tt and ss and then went 19.4
       and 9.4 ps further from lock after its step, and both lock rows still
       read locked.
     - serious
     - loop.locked is 1 only where, beside the settling run's lock, the
       transistor check's held cycles span at most 2 ps (hold_span_ps) and
       its correction ratio lies within loop_check_ratio's limits, which the
       bench reads from that row. The detector's sign is still printed but
       no longer decides lock.
     - The loop bench (t_held, t_ratio_ok, locked) and its tests.
   * - K2
     - The band bank's nodes behind off switches had no DC level, so the
       ring's frequency moved by 1300 to 1800 ppm over hundreds of ns after
       every start, band change and wake.
     - serious
     - Every such node returns through a hold resistor (about 1 ns with its
       own capacitance, 12 to 22 times the unit's reactance at 4 GHz) to a
       level line at vbank, 0.47 vdd, while its switch is off. bank_level
       makes vbank from a 4 kohm divider while the ring runs and a 20 kohm
       divider of the same ratio in standby, and drives fifteen lines from
       the band bits (note "Holding the band bank's off nodes at a level").
       Every ring deck starts the bank at its held level for its own band;
       the ring bench's settling run starts it at 0 V.
     - The ring bench's own row ring_settle (worst move more than 20 ns
       after a start from 0 V, after a band change and after a release
       from the standby operating point, at most 100 ppm) at every corner;
       the model bench's wake run, whose fifth ring starts stopped on the
       bank's standby operating point and carries its restart error into
       the relock run.
   * - K3
     - model_agreement at ff compares a model read against a lock it had
       not reached: the model holds 4 cycles before its step and reads its
       lock as their mean, the settling run holds 10 and reads the last 4.
     - serious
     - Not made yet.
     - Listed as open (tether:spec:model_agreement).
   * - K4
     - The note on the floating plates read the corners backwards: leakage
       follows temperature, least at ff (-40 C) and most at ss (125 C).
     - moderate
     - The note's gm-off deck was run at ss, tt and ff with the switches as
       devices and as resistors (note "The band bank's off plates float"). At
       ss the plates fall 40 to 60 mV to a balance of leakage and conduction
       on their dips within 11 to 70 ns, which lands on the check's held
       cycles; at tt the same fall is about ten times slower; at ff only the
       kicked banks move, over microseconds.
     - The note; the runs were made on the bank as it was, before its fix.
   * - K5
     - The top drove the pump's source from the PFD's up, so the helper
       slowed a slow ring.
     - serious
     - up now drives the sink and dn the source; the model reads the sense
       from the helper bench.
     - Rows helper_sense and helper_pull.

The logic's constraints
-----------------------

The flow's SDC was read against the logic when the stock OpenROAD flow was
built. Two cases need more than port budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The divided-ring counters clock on both edges of div, which runs up to
       about 800 MHz (the fastest band at ff over N = 12) and has no phase
       relation to refb. Timed as one synchronous pair, the Gray bits into the
       first synchroniser flops would get a meaningless window, and a full
       false path would leave them unbounded, so the bits of one count could
       reach the synchroniser in different refb cycles.
     - moderate
     - div is its own clock at 1250 ps. The crossing is bounded by
       set_max_delay of one div period without clock latency, with the hold
       check across it removed, so the synchroniser sees at most one count of
       skew. The release of rst_n into the div domain is bounded by one
       reference period in the same way, because div is static until the
       divider leaves reset.
     - The flow bench: setup and hold slack at slow and fast, and no
       unconstrained endpoint (flow rows).
   * - L2
     - en follows rst_n with no register, and reg_rdata follows reg_addr
       through the read multiplexer. Without both port delays these are
       unconstrained paths, and a set_max_delay on them would count the input
       delay against its own bound.
     - minor
     - Every input and output has a refb delay of 40 % of the period, counted
       from the mean clock arrival, so each combinational path is a
       refb-to-refb path with 20 % of the period left.
     - The flow bench's setup slack and its count of unconstrained endpoints,
       which counts every output port.

Not reached
-----------

The reviewers did not reach the sampler's kickback into the ring, the header
and gm headroom at 0.665 V with device data, the transient of the ring supply
when the ring restarts at wake, or the flow. These are left to the block
designers and their benches.

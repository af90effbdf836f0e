# The helper's pump pushed the ring away from its target

The frequency-locked helper must bring the ring to N x 250 MHz before the sampling loop takes over. As the top level was wired, it did the opposite at every corner, so on transistors every Acquire (cold start after band search, the neighbour retry, a write of N or band, the search after a failed wake, a standby entered before lock) would have pushed the ring off frequency until Acquire timed out.

## Cause

The PFD raises up while refb leads div, that is while the ring is slow. The top wired the PFD's up to the pump's up input, which turns on the pump's PMOS source and puts current into the filter. That raises vtune, and a higher vtune closes the ring's PMOS header, so the ring slows further (Kvco is negative in every band). dn likewise sped up a ring that was already fast. The behavioural helper was written the right way round by hand ("UP pulls vctrl down"), so the model acquired where the transistors could not.

No bench closed the transistor helper around the ring. The helper bench drove its own copy of the PFD and pump, wired up to up, and took up's charge into the filter as positive by construction. The loop bench holds cp_en low on transistors, and its settling run replaces the PFD and pump by stand-ins.

## What shows it now

- The helper bench runs the pfd and cp instance lines of loop/tether.sp as they stand, and prints the charge a cycle with div 800 ps late and early of refb, each taken positive where it moves a negative-Kvco ring towards its target (pull_fc, row helper_sense, at least 1 fC).
- The loop bench runs the whole top on transistors from the check's calibration with the gm off and cp_en high, the ring started 1.5 % slow on the fit's Kvco, and rstb released 50 ps before a reference edge. It reads the ring's frequency over each of the six reference cycles after the release, and the fall of its error from the first to the last (h_pull_ppm, row helper_pull, at least 100 ppm). The ring is read from the first cycle after the release, not before it, because the divider's start moves the ring by itself (1400 ppm slower at tt).
- The fit runs the helper bench's short sense deck, and the model's helper puts up_sign times its pump current into the filter while up is high, with up_sign from that run alone.

## Before and after

Schematic, 0.15 fF wire loads. The helper bench figures are the charge a cycle with div 800 ps late of refb, positive into the filter. The loop bench figures are the ring's error against 4.0 GHz in the first and sixth reference cycle after the release.

| Corner | Helper bench, before | Helper bench, after | Helper run, before | Helper run, after |
|---|---|---|---|---|
| tt | +3.13 fC | -3.10 fC | -17867 to -19484 ppm (pull -1617) | -17590 to -16536 ppm (pull +1054) |
| ss | +3.05 fC | -3.09 fC | -15185 to -16595 ppm (pull -1411) | -14878 to -13957 ppm (pull +922) |
| ff | +3.30 fC | -3.18 fC | -14787 to -16587 ppm (pull -1799) | -15828 to -14383 ppm (pull +1445) |

The before runs are the helper bench and the loop bench (`--runs check,helper`) on a020512. At ff that helper run stopped on a time step too small just after a reference edge at the check's 3 ps step, and its deck was run again at 2 ps; the bench now falls back to 2 ps for this run. The after runs are the same benches with the fix, where ff ran through at 3 ps. The pump current (4.8 to 5.0 uA), dead zone and PFD figures did not move.

The model bench with the fix reads up_sign = -1 at every corner, the sense that the behavioural helper had by hand, so the model's runs are as before: cold start locks at 10.01, 8.79 and 9.20 us at tt, ss and ff, and relock gives 2.36, 0.61 and 0.30 ps (`signoff sim signoff/tether.toml model` at each corner on the fixed top, against 10.01, 8.79 and 9.20 us and 2.35, 0.61 and 0.30 ps in the sign-off run on f7f6ee4).

## Fix

The top now drives the pump's up (source) from the PFD's dn and its dn (sink) from the PFD's up. No cell changed. The pump's sense in the model is read from the helper bench instead of written by hand, so the model and the transistors cannot disagree on it again.

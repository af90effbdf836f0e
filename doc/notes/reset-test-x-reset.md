# Reset test passed a flip-flop with no reset

## Symptom

The first reset test held rst_n low from time zero with refb running and found no unknown output. A copy of tether_ctrl with the reset of hold deleted passed it too, although hold then has no reset value.

## Cause

rst_n started low without a falling edge, so the reset synchroniser's output stayed unknown until the first refb edge. The output flip-flops saw `if (!reset_n)` on an unknown value, took the else branch and were loaded by the clock. hold got its value from the state decode and never looked unknown.

## Fix

The test now starts with rst_n high and refb still, pulls rst_n low and samples every output before any refb edge, as in a real power-up where en (taken from rst_n) keeps the pulser and refb off. It samples again after eight refb edges in reset and on every cycle for 80 cycles after release. With the reset of hold deleted it reports one unknown output.

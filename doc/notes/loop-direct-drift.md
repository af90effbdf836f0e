# The direct loop run at code 3 drifts past the lock test

`make loop` at tt on 8a503f6 ran every block on transistors at gm code 3, the code the logic sets there, where it had run at code 4 before. After the 16.0 ps step it settled to 2 ps in 60 ns, against the model's 56 ns (6.7 %), with 0.06 degrees of quadrature error and 2.34 mW. It did not declare lock: over its last 20 reference cycles the sampled error still moved by -1.12 ps, against the 1 ps of the lock test, with a spread of 0.77 ps. The run took 46.6 CPU-minutes. At code 4 on 7fa553e the same run locked and settled in 48 ns.

Code 3 has about 82 % of code 4's Kpd at tt, so the loop is slower and its tail is still moving when the run's post-step cycles end. The settling run of the loop bench, with the ring and dividers fitted, locked at the same code in 48 ns with 0.28 ps of drift, so the difference lies in what the direct run adds (the transistor ring, divider, helper and slip detector) or in its length. No longer run has been tried, and the cause is not known yet. No row reads the direct run; the case stands in signoff/pending as loop-direct-drift.

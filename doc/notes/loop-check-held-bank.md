# The ten-cycle check on the held bank

On the held band bank the loop bench at tt (c56c9d8, outside CI, 69 CPU-minutes) locked both settling runs (gm codes 3 and 4) and met model_agreement (7.7 %). The ten-cycle check on transistors corrected the right way, 17.1 ps over ten cycles against the model's 11.5 ps (ratio 1.50), where on the floating bank it went the wrong way (-1.59). Its last four held cycles still spanned 5.35 ps, with a trend of 1.78 ps a cycle, so the check had not reached its lock before its 10 ps step. The bank's own settling reads under 3 ppm after 20 ns at every corner, so the trend comes from the check's start (its filter and the lock point found in its own deck), not from the bank.

The lock rows now need the check held within 2 ps over its held cycles and its ratio within 0.7 to 1.3 (design review K1), so both read 0 at tt. That is the flag doing what it should on a run that did not hold lock: t_held = 0, t_ratio_ok = 0 and locked = 0 beside two settling runs with locked = 1. ss and ff have not been run on this design outside CI. A longer hold before the step, or a lock point swept closer to the check's own zero, are the next things to try; neither has been tried.

# Relock measured against a loop still swinging

The first relock run of the model wrote standby 50 reference cycles after the logic's locked bit and took the phase error against the mean of the 20 cycles before standby. It gave -19 ps at 0.5 us after wake at tt, with the error flat from 0.2 us on.

The logic declares lock once the count has matched for two windows and quad has held for 64 cycles. quad holds while the error stays within a quarter of a ring period (62 ps at 4 GHz), so the locked bit rose with the ring 58 ps late and still swinging back from its capture, and standby caught it at 6 ps and moving by 5 ps a cycle. The loop then settled after wake onto its own lock point, 19 ps from that moving reference.

The run now gives the phase 150 cycles after the locked bit before standby, takes every error against the lock point (the detector's zero, lock_delay_s after the reference edge), and returns the error and spread of the last 20 cycles before standby with the result. At tt they are -1.2 ps and under 0.01 ps, and the error 0.5 us after wake is -1.3 ps.

# Slip-margin sweep dropped the ring's edges at N = 18

## Symptom

After the ring edges were given a ramp of a sixth of their own period at each N, the bench reported a setup margin of -39 ps at N = 18 at tt and ss, while N = 12 was unchanged. The coarse sweep at N = 18 read quad as 1 around zero shift and 0 half a period away, the opposite of lock.

## Cause

The stimulus drops an edge that comes closer to the previous one than a minimum gap, to remove the short pulses that can appear where the shift of ph2 changes between two reference cycles. The gap was twice the ramp of the longest ring period in the run, 111 ps at N = 12. At N = 18 the half period is 111 ps as well, so every other edge of ph2 was dropped and ph2 became a clock of half the ring frequency in the wrong phase.

## Fix

The gap now comes from the two edges themselves: an edge is dropped only when it lies closer to the previous one than the sum of their ramps. A test checks that a regular clock at N = 18 keeps every edge, and that the stimulus over several cycles of N = 18 holds the expected number of rising edges. N = 18 then gave 59.9 ps of setup margin at tt again.

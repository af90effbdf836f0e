# Slip-margin sweep too slow at the real reference rate

## Symptom

The first slip-margin bench ran its coarse sweep with the reference at 250 MHz: 16 shifts of ph2 and two settling cycles for each of N = 12 and 18, 144 ns with ph0 and ph2 toggling at the ring rate. After more than 2 CPU-minutes at tt it had not finished the coarse run, against a share of 2 CPU-minutes a corner for the whole bench.

## Cause

The ring nodes switch all through the reference period, so the time step stays at the ring's edges for the whole run. Nearly all of the 4 ns between two samples is spent on edges that the flip-flops ignore, and the kit flip-flops' parasitic networks make each of those steps dear.

## Fix

The sweep runs the reference at about 1.5 GHz, a whole number of ring periods (0.667 ns at N = 12 and 18), so the ring stays continuous from cycle to cycle. A run of the pulser and slip detector alone at ss put the pulse centre and the slip detector's clock edge within 0.01 ps of their places at 250 MHz, so the shorter period does not move the sampling instant. The lock instant itself still comes from a run of the detector at 250 MHz. The bench then needed 85 to 88 CPU-seconds a corner at tt, ss and ff, the detector's timing run included, and 90 to 100 with the planted fault.

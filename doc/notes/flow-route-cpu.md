# The flow takes twice the CPU we planned for it

## Symptom

The budget gave the flow about 12 CPU-minutes, and a probe of a 164-flop block through the stock flow on this machine took 10. The first run of tether_ctrl (277 flip-flops, about 2,460 cells after repair) took 12.8 minutes of wall time and 20.5 CPU-minutes on two threads. Detailed routing took 13.2 of them, its pin access 2.0, and each of its first two passes about 4.5, starting from 481 violations (spacing, end-of-line and shorts on M1 to M3).

## What we tried

- Hold repair. The first SDC timed the ports against the ideal refb edge, so every input with a minimum delay of 0 missed hold by the tree's latency, and the repair added 198 buffers. With the port delays counted from the mean clock arrival at the registers (the PHY's own refb registers sit on a tree of about the same latency), 87 buffers remain, for the 20 ps margin and the 20 ps clock uncertainty. The cell count fell to about 2,350, and the CPU did not move (20.5 minutes).
- Floorplan. Core utilisation 30, 40 and 50 % with placement density 0.45, 0.55 and 0.65 gave 20.1, 20.5 and 19.7 CPU-minutes (three runs side by side), every one routed clean with the same slack within 3 ps. Routing time is set by the cells' pin access, not by congestion.
- Threads. With one thread the router's first pass took 3.5 CPU-minutes against 4.5 with two. The flow therefore runs on one thread by default (flow/run.sh), which is what the layout fault's rebuild inside `signoff run` uses, and .ci/run builds the routed logic before the sign-off on four threads, where its wall time counts and its CPU is outside the sign-off sum.

## In the sign-off run

In the .ci/run on 57f31c4 the build before the sign-off took 12.9 minutes of wall time and 29.0 CPU-minutes on four threads, no faster than two threads and a third more CPU, and the flow fault's rebuild inside the sign-off took 21.2 CPU-minutes on one thread beside the other faults.

## Where it stands

The flow stays at the stock settings with 40 % utilisation. Its CPU is recorded with each run (flow.flow_cpu_min), and the layout fault adds one more flow run to the sign-off's CPU sum.

# Jitter estimate blown up by one frozen cycle point

In the first `make wireload` run (commit 6c5727d) the model bench at ff with doubled wire loads printed rj_ps = 1.93e13. The detector, filter and bias parts were normal (0.22, 0.75 and 0.014 ps), and the ring's share of the header noise read 30 % against 6 % at wscale 1. The ring's phase noise came out at +158 dBc/Hz at 1 MHz.

The ring's device noise is taken from .noise at 24 points of the cycle, with every ring node held at its voltage from the transient. In that run point 13 read 1.2e3 at 100 kHz in the node-noise output where the other 23 points read 1.3e-11 to 5.5e-11 (ring_noise_node_13.txt against the others). We expect that the held bias at that point put a stage close to its switching threshold, where the small-signal gain of the held ring is very high, but the stage was not identified. The sum over the cycle has no guard against such a point, so a single point sets the result.

The sign-off corners are not affected (1.02 to 1.60 ps at wscale 1). The estimate should reject a point whose noise gain is far above its neighbours', or take the node noise from the devices' current noise and the node capacitance, which does not depend on the held gain. Neither is done yet, and the case stays in signoff/pending (jitter-frozen-point).

## The cause, seen again at ss

The sign-off run on commit e4020f4 met it at ss with nominal wire loads: rj_ps = 1319, with points 16 and 23 of the 24 about 2000 times above the others in node noise, flat from 1 MHz to 1 GHz. An operating point at point 16, printed in a deck of its own, gave a supply current of 3e26 A and node voltages of 1e22 V. The point held ph7 at -1.4 mV, where the reference transient had overshot ground. Held at 0 V or -0.5 mV, the same point converged (1.04 mA of supply current) and its node noise fell in line with the others. ngspice does not stop on such an operating point and goes on to the noise analysis, so the garbage reached the sum. The stage near its threshold that we suspected above plays no part.

The held levels are now clipped to the rails, and the bench prints the supply current of each point's operating point and fails when one is not finite or above 0.1 A. With the clip, the 24 points at ss from that run read 8.2 to 11.8 pA per root hertz at 1 GHz. The ff run with doubled wire loads has not been made again, so it is not known whether its point 13 had the same cause.

## The ff case with doubled wire loads, run again

`signoff sim signoff/tether.toml model --corner ff --at wscale=2` on commit 0b38fee, with the held levels clipped, gave rj_ps = 1.03 ps (ring 0.68, detector 0.22, filter 0.74, bias 0.01 ps). Every one of the 24 frozen points found its operating point, so the blow-up at ff had the same cause as the one at ss, and the case is closed.

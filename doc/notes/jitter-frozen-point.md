# Jitter estimate blown up by one frozen cycle point

In the first `make wireload` run (commit 6c5727d) the model bench at ff with doubled wire loads printed rj_ps = 1.93e13. The detector, filter and bias parts were normal (0.22, 0.75 and 0.014 ps), and the ring's share of the header noise read 30 % against 6 % at wscale 1. The ring's phase noise came out at +158 dBc/Hz at 1 MHz.

The ring's device noise is taken from .noise at 24 points of the cycle, with every ring node held at its voltage from the transient. In that run point 13 read 1.2e3 at 100 kHz in the node-noise output where the other 23 points read 1.3e-11 to 5.5e-11 (ring_noise_node_13.txt against the others). We expect that the held bias at that point put a stage close to its switching threshold, where the small-signal gain of the held ring is very high, but the stage was not identified. The sum over the cycle has no guard against such a point, so a single point sets the result.

The sign-off corners are not affected (1.02 to 1.60 ps at wscale 1). The estimate should reject a point whose noise gain is far above its neighbours', or take the node noise from the devices' current noise and the node capacitance, which does not depend on the held gain. Neither is done yet, and the case stays in signoff/pending (jitter-frozen-point).

# Ring dummy loads stopped the time step

The first ringload cell ended each dummy in a driven node: the clock-buffer dummy's driver pair, the sampler dummy's second stage and the small gate dummies each drove a net that carried nothing but its 0.15 fF of wire load. With it on the ring, the ring bench's calibration deck stopped within 0.1 to 2.4 ns on "timestep too small", naming vctrl, in trap and in Gear alike. The bare ring ran the same deck, and so did the ring with only the small gate dummies once their outputs carried 2 fF, or once their drains were tied to their rails.

A pair of 13 fins switching a few attofarads of drain and wire is a node with a time constant far below the step, which neither method handles at 3 to 7 ps. The node ngspice names is only the one with the largest Newton error.

Every dummy now ends in gates whose drains sit on their own rail. The clock-buffer dummy keeps its first stage as an inverter, because the real first stage's Miller load on the ring depends on its swinging output, and its driver dummy is gates only. The sampler dummy keeps its self-biased first stage and ends in the second stage's gates. The small gate dummies are gates only.

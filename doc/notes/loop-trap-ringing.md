# Whole loop stopped on "timestep too small"

The first closed-loop runs at tt stopped 28 to 48 ns into the transient with "timestep too small", naming the reference input node ref. The waveform showed ref alternating by ±0.1 mV on every step after each falling reference edge, and the last steps also flagged a singular matrix inside a kit flip-flop of the slip detector.

Both are stiff nodes that trapezoidal integration does not damp. The reference pin was driven through 100 ohm into about 0.2 fF of gate, a time constant of 0.02 ps against a 5 ps step. The kit flip-flops carry extracted parasitics with capacitors of a few attofarads on low-resistance nodes, which are stiffer still.

We first loaded ref with 20 fF of routing (a 2 ps time constant) and damped the trapezoidal rule with xmu = 0.4. That ran past the failing point at tt, but the same deck then stopped after 7 ns at ff, in the divider. Plain trapezoidal integration passed ff and failed tt, and xmu = 0.45 passed ff but was not tried at tt. The loop bench now integrates with Gear (second order), which is stable on stiff nodes: it ran 32 ns at tt and 10 ns at ff where the other settings had stopped, with the same step count. Gear shifts the ring's simulated frequency by about 1 % against trap at 50 steps a cycle, which the bench absorbs because it finds the vctrl for 4.0 GHz with the same integration method before it closes the loop.

With the final sampler and slip detector, the loop stopped again within 2 ns at tt, now with every integration method and with node shunts of 1 to 100 Gohm. Swapping either the sampler or the slip detector for its stand-in let it run, and a 4 ps maximum step ran where 5 ps had failed (3 ps and a tighter truncation tolerance also ran). The loop bench now steps at most 4 ps, about 60 steps a ring cycle, and reruns a deck once at 3 ps if it still stops on a timestep error; it prints the step it used as max_step_ps.

# Verilog-A ring too slow for the settling run

The settling run was first built with the model's own ring, model/ring_b.sp on ring.va, loaded through OSDI into the Gear deck that carries the transistor detector, filter and bias. A 14 ns calibration run of that deck had not finished after 3 minutes 40 seconds of CPU at tt, against 58 s for the same deck with the linear B-source ring of loop/behavioural.sp. The run was stopped there.

The oscillator core of ring.va is built for trap at about 100 steps a cycle, and in the Gear deck it kept the step far shorter than the 4 ps that the rest of the deck needs. We did not take its step control apart. The settling run now writes the ring as B sources that carry the same period model (1/f = a(v) + b(v) code, with the fit's coefficients for band_4g, continued along the end slope outside the fitted vctrl range) and the same rail-to-rail output stages as model/ring_b.sp. A test checks that its frequency expression gives the period model's frequency to 1e-7 at four points, in range and out of it.

With those output stages and the kit flip-flops of the PFD and slip detector on transistors, the deck stopped on "timestep too small" at a 4 ps step in the sampler's dummy switch and went on only at 3 ps. With the helper's PFD and charge pump and the slip detector swapped for their stand-ins as well, a 14 ns run took 33 s at 4 ps.

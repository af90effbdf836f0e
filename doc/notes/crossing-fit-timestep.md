# Ring sweeps stopped at the slow cold crossing

At the slow cold crossing with R and C at 1.2 (ss, 0.665 V, -40 C) both the ring bench and the model bench stopped with "timestep too small" on vctrl. The ring bench lost bands 26, 28 and 30 and the fit lost band 26, each 0.50 ns into its transient. The same crossing with R and C at 0.8, and both pairings of the fast hot crossing, ran through.

The band 26 transient fails alone at the same instant, so the runs before it in the sweep do not set it up. The ring is oscillating normally there at about 1.5 GHz, and vctrl, which reaches the header gate through the bench's 1 kohm, wobbles by about 3 mV with each ring edge. The sweeps step at most a 35th of the band's fastest period (18.7 ps for band 26). With a 9 ps maximum step, or with Gear at 18.7 ps, the same transient runs through and the ring runs at 1.54 GHz at vctrl 0.15 V in both. We take it for the trapezoidal rule's ringing on the lightly damped gate node at a coarse step, not for a fault of the ring.

Both benches belong to other work, so the crossing figures at that pairing come from a copy of the project in which the ring sweep (ring.sweep, which the fit also calls) reruns a sweep at half the maximum step when it stops on a timestep error. The benches should take the same retry, as the loop bench does with its 3 ps fallback, because a corner or wire load that slows the slow bands can meet it in CI.

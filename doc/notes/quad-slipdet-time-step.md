# Slip detector in the ring decks stopped the time step

With the loop's loads on the ring (sampler, divider, slip detector and ringload), the ring bench's decks stopped on "timestep too small" at 0.2 to 5 ns, in trap and in Gear. Removing the slip detector let them run, and every other load alone ran too.

The slip detector's reference input was held low through 100 ohm. With the clock low, the master latches of its two kit flip-flops are transparent, so their attofarad internal nodes follow ph0 and ph2 at the ring frequency. These are the same stiff nodes that made the loop bench leave trap. With the reference held high the master latches are shut, and the band-4 deck ran in Gear (it still stopped in trap). Even so, one band deck that had run in Gear stopped at 0.53 ns after the instances were only reordered, and ran at a 3.5 ps largest step in place of 5.7 ps.

We made three changes. The quad bench, which places the slip detector itself, holds its reference high and integrates with Gear. The ring bench and the model bench's tuning runs place the divider and the slip detector as their input gates only, which is all that the ring sees of them, and keep trap. Every ring deck that stops on a collapsed time step is run again at 0.6 and then 0.35 of its largest step, and only the runs that stopped are repeated.

# Spur read low through the lock transient

The first spur runs at ss removed only the mean ring period over the window and read -55.1 to -55.2 dBc, and the two halves of the window agreed to within 0.7 dB. The edge residuals (doc/plots/spur_ss.png) show why that was not the whole story. The closed run starts at the lock delay that the detector bench finds with a sine in place of the ring, but the transistor ring locks about 10 ps later, so the loop is still walking towards its lock point through the window. The walk slows from 2.6 ps to about 1 ps a cycle and bends the residual into a swing of about 1 ps over 16 ns.

A straight line through the window's first and last edge leaves that swing in, and its spectrum reaches the reference bin. The same run read -53.7 dBc when a quadratic, a cubic or a quartic was taken out with the tones fitted at the same time, and with every window from three to six cycles and every start from the third to the fifth cycle. The plain DFT was therefore 1.2 dB optimistic.

measure.phase_spur now takes out a polynomial whose mean over each reference cycle matches the residual's before the DFT. Every harmonic of the reference sums to zero over the 16 edges of a cycle, so that polynomial takes none of the spur. A cubic is used, because on synthetic edges with a loop-like swing of 5 ps a quadratic read up to 1 dB low and a cubic stayed within 0.1 dB. The bench prints the quadratic figure too, over the whole window and over each half. tone_amplitudes does the same to the vctrl ripple, whose 30 to 50 uV sit under a settling vctrl that moves by several hundred microvolts.

Note that a modulation at a frequency that is not a harmonic of the reference no longer cancels exactly. A -40 dBc modulation at a quarter, a half, 1.5 or 3.5 times the reference reads at most -60 dBc in the reference bin of an eight-cycle window, which the tests hold. A locked loop at N = 16 has no such modulation, because every block repeats once a reference cycle.

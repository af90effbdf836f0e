# Ring latched with complementary nodes equal

Started from a common-mode state (ph0 and ph4 both high, ph1 and ph5 both low, and so on, with 30 mV between the members of each pair), the first ring never oscillated. It settled with the even nodes at 0.485 V and the odd nodes at 0.11 V, drawing about 2 mA, and stayed there. A start from a differential snapshot ran normally, so the ring benches did not show it.

The eight forward inverters form one loop with an even number of inversions, and in common mode each cross-coupled inverter acts only as a load on its own node. With the cross inverters at 0.39 of the forward drive (28 P and 18 N fins against 72 and 56), that load was too light and the loop held a static state. A power-up that leaves the two halves of the ring alike could end there.

The cross inverters are now 44 P and 30 N fins (0.61 of the forward drive), in two instances each. From the same common-mode start the final sizes escape and run at ss and ff, and at tt the escape already held with 40 and 26 fins (0.56). The stronger pairs cost some 10 to 15 % of frequency, which we took back by lowering the fixed node capacitance from 10 fF to 6 fF.

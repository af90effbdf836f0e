# Gm code 1 cannot sink against its output leakage at ss

The model bench sweeps each gm code across its lock point at three output voltages. At ss (125 C) with code 1 and the output at 0.15 V, the charge per cycle never changed sign inside the sweep, so that setting has no lock point and no gain. A long sweep showed the charge going from +0.65 fC with the ring early to about -0.01 fC with it late: the late plateau, where the gm should sink about half its tail charge, sits at zero.

At 125 C the gm's PMOS output device leaks about 50 nA with the pulse low (the detector's hot-leakage note), and more with the output at 0.15 V, where it sees the larger drain voltage. Over a reference period that is about 0.2 fC, as much as code 1 can sink. At code 4 and above the leakage only moves the lock point by a few ps.

Nothing is changed in the gm for this. The fit leaves the setting unmeasured, with its reason, and any loop row that would need code 1 below 0.30 V at ss fails with that reason rather than take a gain from elsewhere. At ss the calibration chose codes 4 and 5 for N = 12, 16 and 18. At tt code 1 locks within 3 ps of code 4 at every output voltage and gives 0.18 to 0.21 uA/rad.

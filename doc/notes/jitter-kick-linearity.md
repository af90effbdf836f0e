# ISF linearity check read the ISF's own slope as nonlinearity

On the ring with the segmented bank and 32 nm devices, the model bench at ss stopped in the jitter estimate: "half and double kicks depart 11.0 % of the largest shift from linear, so the kick is too large". The fit, cold start and relock had all run.

The check kicks ph0 at four phases with half and double the charge and compares each shift, scaled back, with a unit kick. It took the unit kick nearest in phase. The 24 unit kicks are 1/24 of a cycle apart, so that kick can lie up to 1/48 of a cycle away, and where the ISF is steep it moves by several percent of its peak over that distance. The smaller node capacitance of the new ring made the ISF steeper around the crossings.

A run with the kick halved to 0.5 fC read 9.6 % instead of 11.0 %, so most of the departure did not scale with the charge and was not nonlinearity. The check now interpolates the unit kicks' shift at the check kick's own phase, around the cycle. With the 1 fC kick the same fit then reads 7.6 %, inside the 10 % limit, and the estimate gives 1.60 ps at ss (`signoff sim signoff/tether.toml budget --corner ss` on a copy of bdf1c6a with the change, which is ae23040, and the fit of the model bench's ss run on a5c706b as the stored fit, schematic). The 0.5 fC run gave 1.59 ps, so the kick size does not move the estimate.

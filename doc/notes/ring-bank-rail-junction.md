# Band steps broken at the segment edges by the rails' junctions

The first segmented bank (run A in Ring band plan: a segmented bank, Candidates) was sized on the bank's capacitors alone, with the rest of the node lumped into one fixed capacitance. On the ring bench it gave steps of 4 to 6 % inside each segment, as planned, but 15.7 % at ss, 12.9 % at tt and 9.0 % at ff between bands 7 and 8, where band3 first closes its rail. Between bands 15 and 16 the frequency rose by 1.9 % at ff, so the bank was not monotonic there.

An open rail is not a floating node in the ring's eyes. It carries the drain junctions of its footer and of every unit switch on it, plus its wire load, and these sit in series with the segment capacitor and with every unit whose own switch is closed. With footers of 25 to 76 fins the rails held a few fF each, so a segment edge moved the node by several fF more or less than the capacitor values said. The junctions also differ by corner, so the error is not the same at ss and ff.

We now size the bank on a capacitive network of the whole ladder in which every switch terminal carries a junction proportional to its fins and every plate and rail its wire load. The junction per fin, the part of the node outside the bank and a factor for the units' effect were fitted per corner to the ring bench's 32 bands (0.5 to 0.9 % rms). The bank was then optimised on that network with a margin on every step. The second bank (run B) still rose by 0.7 % between bands 15 and 16 at ff, so the band4 segment was raised from 37.7 to 39.5 fF, which puts about 2 % into that step at ff at the cost of a larger step there at ss, where the band lies below 2.3 GHz.

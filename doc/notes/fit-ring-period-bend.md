# Ring period model missed band 0 by 6 %

The first fit took the ring's period as a straight line in the band code at each vctrl, 1/f = a(v) + b(v) x band, through six bands (0, 6, 12, 19, 25 and 31) at 0.15, 0.30 and 0.45 V. At tt it missed band 0 by 6.3 %, so band search and the Kvco count in the model would have started from the wrong frequency at the fast end.

The period does not grow linearly with the switched load. From band 0 to band 6 it grows by 10.3 ps a code at 0.15 V, and from band 6 upwards by 12.5 to 13.4 ps a code. At the fast end the ring draws the most current through its lightly starved header, so its supply sags and each stage is slower than the load alone would make it. The bank is binary weighted, and fitting a weight to each bit did not remove the bend either (4 % worst over the 32 bands of the ring bench).

The model of model/ring.va keeps one bank code per band, 1/f = a(v) + b(v) x code[band]. The fit now takes the code as a cubic in the band, scaled so that code[31] = 31, with a and b quadratic in vctrl, through eight bands (0, 2, 5, 9, 14, 20, 26 and 31). Fitted this way to the tt ring bench's 32 bands at four vctrl values, eight bands at three vctrl values left 1.3 % worst over all 128 points, against 1.1 % for a free code per band fitted to all of them.

# Behavioural loop rang at 42 MHz

The first all-behavioural loop (every block swapped for its stand-in in loop/behavioural.sp) never settled. The sampled phase error swung between 3 and 44 ps with a period of six reference cycles, which looks like a loop with far too much gain.

The cause was the pulse stand-in. Its delay line was driven from the refb node behind a 50 ohm resistor, so the delayed copy reached only two thirds of the supply and the product that forms the pulse never returned to zero. The transconductor stayed about 20 % on between reference edges and the detector behaved like a continuous-time phase detector with many times the intended gain.

The delay line now takes the ideal buffer output, so the pulse is zero outside its 40 ps window. The behavioural loop then locked from a 16 ps start and settled to within 2 ps in 36 ns at tt.

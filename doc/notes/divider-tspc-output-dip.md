# Divider outputs dipped at every clock edge

## Symptom

After the stack reordering, a prescaler output that stayed high across a rising clock edge dipped to 0.24 V (q1, q3) or 0.27 V (q2b) for 5 to 7 ps at ss, below the trip point of the gates it drives. The counter outputs showed the same dip, 0.31 V on v. The divider still counted correctly, but q2b clocks the counter and v drives div, so a slightly deeper dip would have been a false edge.

## Cause

This is the usual TSPC race. The clocked NMOS of the output stage turns on with the clock, before the second stage has pulled its node s2 low, so for a few picoseconds the output discharges through a stack that should stay off.

## Fix

The prescaler output stages take clk3, the NOR of clkb and clkb delayed by two inverters. It rises two gate delays after clk and falls with it, so s2 has settled before the output stage evaluates and the stage is off again before s2 precharges. The counter output stages take q2c, built the same way from q2b. The worst dip at ss is now 0.59 V (q3) and the counter clock q2 and the output v have no pulse shorter than 350 ps. This cost 12 transistors and about 20 ps of clock-to-output delay, and the divider still works to 10 GHz at ss.

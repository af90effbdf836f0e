# Sampler crowbar current with the ring stopped

## Symptom

With the ring latched (inp high, inn low) and the pulse low, the sampler drew 272 uA at tt, about 190 uW, from an operating point of the cell alone. That is nearly twice the whole IP's standby limit of 100 uW.

## Cause

Each ring node is AC-coupled into an inverter that biases itself through 200 kohm from its output to its input. Whatever the ring does, that inverter settles at its trip point, and its output holds the 24-fin driver at the same trip point. Both stages then conduct their full crowbar current, and nothing in the cell could turn them off.

## Fix

The first stage of each side has an NMOS footer on the new port en, driven by samp_en. With en low the first stage cannot pull down, so its output rises towards vdd, and its input follows through the feedback resistor. The driver's NMOS is then on and its PMOS off, drivep and driven sit at vss, and the sampling switches pass zero onto the hold capacitors at every pulse, so the running pulser moves no charge. The cell draws 0.19 uA at tt in this state (operating point), and 0.23 uW in the standby bench, where its first stage is still creeping towards vdd on subthreshold current.

The footer's width was set by the detector bench at tt, because a footer slows the first stage's pull-down and moves the lock point. The charge curve keeps its shape, and only the lock delay moves:

| Footer | Lock delay | Kpd (bench fit) |
|---|---|---|
| none | 42.06 ps | 0.607 uA/rad |
| 8 fins | 39.90 ps | 0.602 uA/rad |
| 12 fins | 40.58 ps | 0.594 uA/rad |
| 16 fins | 40.94 ps | 0.597 uA/rad |
| 32 fins | 41.50 ps | 0.602 uA/rad |
| 64 fins | 41.78 ps | 0.605 uA/rad |

The shift falls with the footer's resistance, so 64 fins (16 times the stage) were taken, which leaves 0.28 ps. The saturated charge (0.784 fC), the output leakage (30.9 nA) and the pulse width (42.69 ps) did not move. The changes of the fitted Kpd come mostly from the fit's 5 ps grid landing differently on a shifted curve.

Two other ways were tried in a bench of the sampler alone and dropped. A switch in series with the feedback resistor, with a pull-down on the input, keeps the footerless stage, but an NMOS switch conducts only while the output is low, so it rectified the output swing and moved the bias point by 60 mV (12 ps). A transmission gate there cut that to 0.4 to 1.5 ps and needed an inverter and six more devices.

When samp_en rises, the first stage returns to its trip point through the feedback resistor. In a transient of the cell alone at tt, with the ring latched, both first-stage outputs came within 1 mV of their trip point 2.8 ns after samp_en rose. The logic should therefore raise samp_en at least one reference cycle before it releases the ring, so that the first samples after wake are taken at the settled bias point.

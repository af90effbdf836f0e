# Wake from the held bank's standby level

In standby the band bank's off nodes are held by the 60 kohm standby divider, and at ss the switches' leakage pulls them about 24 mV below their running level (vbank 0.288 V against 0.313 V). When the ring starts again its plates dip, by about 28 mV over the first ns at tt, the run divider restores them within about 5 ns, and meanwhile the ring runs over 1000 ppm fast. The one-cycle stops of the model bench's wake run start from the running level and are read 2 to 3.5 ns after release, inside that transient.

## The standby ring

The wake deck now holds a fifth ring beside the free ring and the three that stop for one reference cycle. It starts stopped (run low, hold high) with the bank's nodes, level lines and vbank at the ring's operating point with run low in band_4g at vctrl_4g, the same standby operating point that the ring bench releases from. Its filter and bias start at their levels in lock. It is released at 1.5 ns, after the settling switch has let go of every vtune at 1 ns. We do not simulate the standby itself. Apart from the filter's droop, which the relock run takes from the leakage bench, its lasting effect on the ring is the bank's level, which the operating point gives, and a seven-cycle hold at ss cost about 9 CPU-minutes.

The ring bench's release from the same operating point (ca31188) shows what the window must skip:

| After release | first 5 ns | 5 to 10 ns | 10 to 15 ns | 15 to 20 ns | 20 to 50 ns |
|---|---|---|---|---|---|
| tt, band 13: ring against its final frequency | +1401 ppm | -89 ppm | -5 ppm | +0.2 ppm | within 1 ppm |
| ss, band 6 | +5212 ppm | -230 ppm | -33 ppm | -4.8 ppm | within 1 ppm |
| ff, band 22 | +1828 ppm | -0.2 ppm | 0.0 ppm | -0.1 ppm | within 1 ppm |

The standby ring's error is therefore read over 16 periods from 8 ns after release. It is taken against the free ring's own entry into the latched state that the standby ring held, off a line through the window's errors at its end, together with its rate against the free ring. Each of the three stopped rings gives the state it latched and how far into that state the free ring was at the stop. Its wake error is that position plus the standby ring's restart error, and the fit takes the worst of the three as wake_error_s. The stopped rings' own errors, 2 to 3.5 ns after their one-cycle hold as before, are printed as wake_short_error_ps.

## What the model carries

The relock run starts from wake_error_s. It also puts the standby ring's vtune offset over the window (wake_vtune_v, against the free ring's) on C2 and C3 as run rises. The window's rate is what that step gives. The rate that the step predicts through the fit's Kvco at 4.0 GHz matches the transistor ring's within 1 % at tt, 8 % at ss and 2 % at ff, so the bank moves the ring by at most about 17 ppm in the window. What the bank still does after the window is worth under 0.3 ps at ss by the ring bench's table.

In the transistor run the offset decays with about 6 ns, from 0.92 mV 5 ns after release to 0.34 mV at 11 ns (tt, the wake deck of 51c54e3), and at 450 ppm/mV that leaves about 0.9 ps of phase after the window. The model's charge leaves C2 through R1 with about 5 ns and gives about 1.0 ps in all. The relock run at tt on the fit of fe59b75 gave 2.488 ps at 0.5 us with the step and 2.488 ps without it, so the step does not move the row.

## Results

Model bench on 51c54e3 (`signoff sim signoff/tether.toml model --corner X`), schematic for the wake figures and model for relock. Positive errors are late, positive rates fast.

| Corner | Band, vctrl | Standby vbank (running) | Restart error | Rate, from vtune | vtune offset | wake_error | Short error | Relock at 0.5 us | Bench CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14, 0.2643 V | 0.3290 V (0.3290 V) | 13.07 ps | 200.5, 198.4 ppm | -0.44 mV | 17.40 ps | 21.13 ps | 2.48 ps | 624 s |
| ss | 7, 0.2323 V | 0.2882 V (0.3126 V) | 36.31 ps | 184.6, 201.3 ppm | -0.49 mV | 39.87 ps | 37.01 ps | 0.67 ps | 540 s |
| ff | 22, 0.3355 V | 0.3472 V (0.3455 V) | 12.50 ps | 275.7, 282.0 ppm | -0.33 mV | 19.70 ps | 26.93 ps | 0.30 ps | 622 s |

The wake runs alone at the tt lock point took 130.1 CPU-s, against 79.5 s for the deck without the standby ring (four rings, 9.5 ns), so the model bench grows by about 51 CPU-s a corner at tt. The ring bench's release deck took 63.6 CPU-s at tt when run alone, and the whole ring bench 461, 345 and 523 CPU-s at tt, ss and ff.

## Left out

The standby ring's vtune is held at vctrl by the settling switch until 1 ns, so it does not start on the hold buffer's offset (-1.5 mV at tt, -0.5 mV at ss and -1.0 mV at ff at lock, from the note on the wake error with the ring on its hold path), which a standby of 100 us would leave on it. What that offset does in the first ns after release has not been run. The three stop instants lie a third of a stage apart, so the worst over a whole stage can be up to a third of a stage (10.4 ps) later than the worst of three.

## A start carried back to the release

The first version carried the standby ring's error back to the release along the window's line, so that the model's step would give the rate from there. That counted the window's rate twice: the transistor error at the window's end already holds the fast running of the first 8 ns, and the model's step then ran its ring fast again. At tt (model bench on fe59b75) the start was 15.45 ps against 13.07 ps at the window's end, and the wake error 19.79 against 17.40 ps. The restart error is now taken at the window's end (51c54e3).

# Holding the band bank's off nodes at a level

Every node of the band bank that sits behind an off switch now returns through a hold resistor to a level line. The line sits at vbank, 0.47 of vdd, while the switch in front of its node is off, and at vss while the node is switched to vss. vbank lies near the mean of the ring nodes (0.31 to 0.34 V over vctrl), so an off plate swings about that level and never below vss, and its switch stays off on every part of the cycle. The cell bank_level makes vbank and the fifteen lines, and each ring_bank has sixteen hold resistors (plates, segment rails, unit nets and the middle of the band3/band4 footer stack).

The ring's frequency is very sensitive to the level of the off nodes. The large segments (39.5 fF and 26.9 fF) sit in series with the junctions of their 126 and 135 fin footers, and those junctions set the off capacitance. At tt in band 13 the ring moved about 200 ppm for each millivolt of the off plates' level near 0.3 V, and about 90 ppm/mV at ss in band 6. So the level must settle to a fraction of a millivolt within the 20 ns that the ring row of the plan allows, and every part of its path must be fast.

## Attempts

All figures below come from scratch decks of the ring bench's deck (ring, clock buffer, sampler, ringload and the divider's and slip detector's input gates) on the schematic, started from the ring bench's running snapshot with every bank node and the level cell at 0 V, vctrl held, read in 2 ns windows against the mean of the last 6 ns. They were made on the working tree of 6fbdff8 before it was committed.

| Attempt | What it was | Result at tt, band 13, vctrl 0.305 V |
|---|---|---|
| 1 | lines driven by CMOS gates whose supply is a 110 k / 90 k divider | the pmos of each gate sees only 0.3 V of drive and works below threshold, so each line is a slow RC with its eight plates: the ring still moved 1 % over 56 ns |
| 2 | nmos pass devices from a 200 kohm divider, gated by the band complements | vbank rose from 0.21 to 0.25 V over 16 ns: the divider's 50 kohm drives about 1 pF of plates through the lines |
| 3 | a source follower biased at 1 uA in place of the divider | the follower's output resistance at 1 uA (about 35 kohm) gives the same slow tail |
| 4 | an 8 kohm divider switched on by run, hold resistors of about 3 ns | within 100 ppm only after about 20 ns |
| 5 | a 4 kohm divider switched on by run, hold resistors of about 1 ns, pass devices twice as wide | within 100 ppm from 10 ns on at tt and from 12 ns on at ss (band 6), about 2 ns at ff (band 22), with window-to-window scatter of about 30 ppm |

Attempt 5 is the design. The 4 kohm divider draws about 175 uA while the ring runs (0.12 mW at tt). It is switched off with run, so in standby a 60 kohm divider of the same ratio holds the level (8 uW at tt). Its resistors and its switch fins are both 15 times those of the run divider, so the two give one ratio at every corner and the level does not step when the ring starts again at wake. At ss in standby the switches' leakage (about 1.7 nA a fin at 125 C, up to about 2.5 uA over the eight banks in band 6) pulls the standby level down by tens of millivolts, which the run divider restores within a few ns after release.

## Side effects

The held plates sit higher than the floating ones settled (about 0.28 V at tt), so the off junctions carry less capacitance: band 13 at 0.305 V runs 4.112 GHz at tt against 4.015 GHz before, and every band moves up. The ring bench's figures, the band plan and every row that reads the ring come from runs on the held bank.

The hold resistors add thermal noise on the off plates, which modulates the junction capacitance. The jitter estimate does not carry this source yet.

## Starting a deck on the held bank

Every tuning deck starts from a running snapshot. With the bank's nodes at 0 V a deck would read the ring 1 to 2 % slow for its first 10 ns, so the snapshot now starts the held nodes, their lines and vbank at the held level. A node that the deck's band switches to vss, and its line, start at vss. That needs the band of each deck, so the ring bench's decks run one job to an ngspice process (about 0.25 s of start-up each) in place of one process altered from band to band. A small start transient is left: with nominal levels the first window read 0.6 % fast at ss in band 8 and about 0.5 % slow at tt in band 13, and both settled within 2 to 5 ns. Scratch runs that started each held node with a share of its ring node's swing did not remove it at every corner (a share of 0.4 suited ss and 0 suited tt), so the snapshot keeps the plain level. These runs were made on the working tree of f797dc6 with the ring bench's deck.

The loop-gain bench stopped at ss on this bank ("band 8 cannot lock at N = 15: band points do not fall with vctrl"): band 8 read 3.75103 GHz at 0.2855 V, reached by a step of vctrl within a run, and 3.75498 GHz at 0.2960 V, run from its own start. The stepped point sat on the settled ring and the other carried the start transient, 0.8 % apart. Now every lock point runs from its own start, so every point of a band carries the same start and the band's points fall with vctrl, and every run of a band takes one largest step (runs of one band at steps 15 % apart read about 0.2 % apart). The loop-gain bench then ran at ss on ca46a4e (bandwidth 9.53 to 16.06 MHz, peaking 0.81 dB).

## Band search against the bank's settling

Band search changes the band and then waits BAND_SETTLE (8 reference cycles, 32 ns) before its 64-cycle window starts to count. The ring bench's settling row reads the ring within 100 ppm from 20 ns after a band change at every corner (0.42, 2.22 and 0.28 ppm worst at tt, ss and ff, ring bench on ca46a4e), so the bank has settled 12 ns before the window opens. Even a move of 100 ppm held over the whole 256 ns window would change the count by about 0.1 of a ring cycle, against the 2.8 % or more between neighbouring bands, so BAND_SETTLE stays at 8.

# Ring bench stopped on the segmented bank's node names

The first ring bench run on the segmented bank (ss, wscale 2) ended in its calibration deck with "IC on non-existent node - xring.xbank0.plate0", and the bench fails on that warning. The bench starts every deck from a snapshot that sets the bank's bottom plates plate0 to plate4 of each node to 0 V. The binary bank had one plate for each band bit, and the first drawing of the segmented cell named only its rails, so xschem gave the plates names of its own.

The segmented cell now names the five nets that a band bit switches straight to vss: the plates of the group 0 units (plate0 to plate2) and the rails of groups 3 and 4 (plate3 and plate4). The shared rail of group 34 and the other plates stay unnamed. The decks run with uic, so every node left out of the snapshot starts at 0 V as well and the start state is the same as before. The ring bench's test of the snapshot names passes on the new netlist.

With the names in place the ring bench ran through at ss with wscale 2 on the schematic of commit 019ab77 (`signoff sim signoff/tether.toml ring --corner ss --at wscale=2`). It gave the band plan's figures to the printed digit, 0.83294 to 5.5883 GHz with 71.8 % least overlap and 4.0 GHz in band 5, at 208 s of CPU. Its power at 4.0 GHz was 1.420 mW, of which the ring drew 0.825 mW and the clock buffer with its loads 0.595 mW. No other corner was run on this drawing.

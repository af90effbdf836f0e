# Ring bench stopped on the segmented bank's node names

The first ring bench run on the segmented bank (ss, wscale 2) ended in its calibration deck with "IC on non-existent node - xring.xbank0.plate0", and the bench fails on that warning. The bench starts every deck from a snapshot that sets the bank's bottom plates plate0 to plate4 of each node to 0 V. The binary bank had one plate for each band bit, and the first drawing of the segmented cell named only its rails, so xschem gave the plates names of its own.

The segmented cell now names the five nets that a band bit switches straight to vss: the plates of the group 0 units (plate0 to plate2) and the rails of groups 3 and 4 (plate3 and plate4). The shared rail of group 34 and the other plates stay unnamed. The decks run with uic, so every node left out of the snapshot starts at 0 V as well and the start state is the same as before. The ring bench's test of the snapshot names passes on the new netlist.

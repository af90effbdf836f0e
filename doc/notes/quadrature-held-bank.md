# Quadrature at ss on the held bank

After the band bank's off nodes were held at a level, the quad bench missed its row at ss: 5.48 degrees worst I-to-Q error over the 20 draws at 4.5 GHz, against 3.53 degrees on the floating bank. tt read 3.81 degrees (2.84 before) and ff 2.83 degrees (2.71 before). These are single quad bench runs on 2dbd759, schematic, outside CI.

With nominal devices the quad bench reads 3.13 degrees at ss (band 4), 1.32 degrees at tt (band 11) and 0.31 degrees at ff, against 0.36, 0.37 and 0.13 degrees before. The spread of one spacing over the draws is 2.84, 1.60 and 1.16 degrees sigma.

The cause of the 3.13 degrees is not found, and it is not shown to come from the held bank. The quad bench reads three periods after four periods of settling from a snapshot, so the first thing to check, before any change to the ring, is what that settling does to its nominal figure. The row stands in signoff/pending (tether:spec:quadrature).

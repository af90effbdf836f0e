# Quadrature at ss on the held bank

After the band bank's off nodes were held at a level, the quad bench missed its row at ss: 5.48 degrees worst I-to-Q error over the 20 draws at 4.5 GHz, against 3.53 degrees on the floating bank. tt read 3.81 degrees (2.84 before) and ff 2.83 degrees (2.71 before). These are single quad bench runs on 2dbd759, schematic, outside CI.

Most of it is systematic. With nominal devices the error is 3.13 degrees at ss (band 4), 1.32 degrees at tt (band 11) and 0.31 degrees at ff, against 0.36, 0.37 and 0.13 degrees before. The spread of one spacing over the draws is 2.84, 1.60 and 1.16 degrees sigma.

The cause is not found. The level lines are shared by the eight nodes, so their devices' offsets cannot skew one node against another. The lines do join the plates of all eight nodes through their hold resistors, and a line's own resistance (its pass devices, weakest at ss) then couples the nodes. The error is largest at ss, where the pass devices are weakest, which fits that reading, but no run has tested it yet. The row stands in signoff/pending (tether:spec:quadrature).

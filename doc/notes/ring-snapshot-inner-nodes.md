# Ring snapshot on renamed inner nodes

The ring bench and the fit start the ring from a running snapshot, an .ic on the phase nodes and on the ring's inner nets (vring, runb, the stage supplies and the band-bank plates). When the ring was redrawn as stage and bank cells, the inner nets moved from xring.xp0 and xring.cb0_0 to xring.xstage0.xp and xring.xbank0.plate0. The first ring bench run on the redrawn netlist still named the old nets, and ngspice only warned ("IC on non-existent node ... ignored") and ran on from a different start.

The snapshot's inner nodes now come from one function, ring.running_snapshot, which the ring bench and the fit share, and a test checks every node it names against the flattened ring netlist. spice.run treats the warning as a failure, so a renamed node stops the bench instead of changing its start.

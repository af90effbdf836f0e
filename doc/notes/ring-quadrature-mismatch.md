# Quadrature spread from the ring's own devices

With every ring device a single instance, a run of 8 mismatch draws (15 mV per instance) at tt and 4.4 GHz gave about 3 degrees sigma per I-to-Q spacing at the ring nodes, against the 0.8 degrees that the architecture budgets for the ring. Draws on one device group at a time put nearly all of it in the forward inverters (about 2 degrees), the cross inverters next (0.5 degrees), with the run devices, the header and the band switches below 0.1 degrees.

Each forward device sets the edge rate of its node, and a 15 mV offset moves its current by about 5 %, so the stage delay and the phase of that node move with it. Only averaging over more instances helps in this mismatch model, because an instance draws the same 15 mV whatever its size.

The forward inputs are now four instances and the cross inverters two, which brings the ring to 148 transistors. Eight draws of the final ring and clock buffer at tt and 4.52 GHz (band 7, vctrl 0.255 V) gave 1.42 degrees sigma per spacing from the ring and 0.47 degrees from the clock buffer, and a worst spacing error of 3.9 degrees including the nominal offset. The nominal offset itself is about 1 degree at 4.5 GHz, caused by the unequal loads on ph0 and ph4 (3 fF) and ph2 and ph6 (1 fF). The ring still misses its 0.8 degree budget, so the quadrature row is at risk until the loads on the even nodes are balanced and the forward devices are split further (about eight instances each would be needed), at a cost in transistors and loop run time.

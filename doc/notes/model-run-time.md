# Model loop ten times slower than its ring

The first phase-step run of the model took 9.7 s of CPU for 204 ns, although the ring's Verilog-A core alone runs 200 ns in 0.8 s. ngspice spent most of the time in B sources: the eight tanh output stages of ring_b cost 2.8 s on their own, and the detector, preset select, hold inverter and pump were B sources as well. Every XSPICE bridge with an analog input (adc_bridge) is also evaluated at every iteration, and the first cold-start deck had 28 of them, 12 on register pins that never changed.

The model loop now reads the ring's states instead of its phases (ring_m, the core without output stages), the detector is a Verilog-A device, the filter's hold, preset select and pump are switches and a linear VCCS, the logic's register inputs come from an XSPICE d_source file, and the helper, slip detector and filter select take the logic's digital nets directly. The phase-step run takes 2.9 s. The logic runs also use 40 steps a ring cycle and reltol 1e-4, because reltol 1e-5 held the step to half of its maximum.

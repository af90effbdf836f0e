# Quadrature with one offset for each drawn device

The quad bench gives every transistor instance its own threshold offset of 15 mV sigma, whatever its size. The ring's forward devices are drawn as 12 pmos instances of 6 fins and 14 nmos instances of 4 fins an output, so a forward device carries about 15/sqrt(12) = 4.3 mV and 15/sqrt(14) = 4.0 mV in that model. This reads as Pelgrom's law with 15 mV at 4 to 6 fins, while 1- and 2-fin devices elsewhere carry the same 15 mV. The quadrature row therefore depends on how many instances the schematic uses for a device (the design review, G7). `make quad-device` runs the same bench at tt over the same 20 seeds with one draw of 15 mV for each drawn device, shared by all of its instances.

## How instances are grouped

The netlist carries the rule. Transistors in one subcircuit of the same model and size, with gate and bulk on the same nets and drain and source on the same pair of nets in either order, are wired in parallel. When their names also differ only in a final index, a number in the clock buffer (Nin_i_p0 to Nin_i_p7), they are one drawn device. Parallel instances of one size whose names share no stem could be a split device or two devices that happen to be parallel, so the bench stops on them with an error naming both. Every copy of a subcircuit draws its own offsets, as in the row's mode.

The ring's split devices are drawn once with m (ring_stage's forward devices m = 12 and 14, the cross devices m = 2). In this mode such a device keeps its m and draws once. In the row's mode it is written out as its m instances, each with its own draw, and an inverter's pmos and nmos instances are drawn row by row (pmos first), the order of the flat ring that had the instances Nfp5a to Nfp5l. For every seed the redrawn ring therefore gets the same offsets on the same instances as the flat one, in both modes.

| Cell | Instances | Drawn devices | Split devices |
|---|---|---|---|
| ring (four ring_stage, eight ring_bank, its own devices) | 380 | 172 | in each stage the forward pmos of m = 12 and nmos of m = 14 of both outputs; in the top the 16 cross-coupled devices of m = 2 |
| clkbuf (four clkbuf_chain and its enable) | 117 | 21 | in each chain the first stage's pmos and nmos of m = 8 and the drivers' of m = 6 |
| slipdet and its two kit flip-flops | 66 | 65 | Npg2 and Npg3, the two off pull-ups of the nand3 copy, gates at vdd |
| sampler, divider, ringload | 192 | 192 | none |
| all | 755 | 450 | |

The counts are of the deck that `make quad-device` wrote on ca0ec19 (the ring with the segmented bank). Before that bank, on 5801658, the bench drew 667 instances in 362 drawn devices.

The slip detector's pair falls under the rule and shares one offset. Both devices are off, so only their leakage moves with it.

## Results

| Mismatch model | Offsets a draw | Worst error | Sigma a spacing | Mean error | Draws over 4 deg | Source, run |
|---|---|---|---|---|---|---|
| one for each instance (quadrature row) | 667 | 3.56 deg | 1.35 deg | | | schematic, sign-off run on 57f31c4 |
| one for each drawn device | 362 | 10.44 deg | 3.57 deg | 2.90 deg | 12 of 20 | schematic, `make quad-device` on 5801658 |
| one for each drawn device, ring with the segmented bank | 450 | 8.22 deg | 3.25 deg | 2.67 deg | 12 of 20 | schematic, `make quad-device` on ca0ec19 |

Every run is at tt and 4.5 GHz with seeds 4501 to 4520. The per-device run on 5801658 tuned to band 4 at vctrl 0.412 V, gave 0.40 degrees without mismatch, and brought every draw within 0.40 % of 4.5 GHz. Its worst draw is seed 4504, where the Ib-to-Qb spacing is 79.56 degrees. The run took 10.9 CPU-minutes, one ngspice at a time. The run on ca0ec19 tuned to band 11 at vctrl 0.269 V (the band that holds 4.5 GHz nearest mid vctrl), gave 0.37 degrees without mismatch, and brought every draw within 0.85 % of 4.5 GHz. Its worst draw is seed 4509, where the Qb-to-I spacing is 96.79 degrees and the I-to-Q spacing 81.78. It took 3.7 CPU-minutes.

With one draw for each drawn device the quadrature is 2.1 times its 4-degree limit on the present ring (2.6 times on the ring before the segmented bank), so the row is met only through the averaging over split instances that the instance model grants. Neither mode gives 1- and 2-fin devices more than 15 mV, which Pelgrom's law with 15 mV at 4 to 6 fins would (21 to 37 mV). Those devices are in the divider, the slip detector, ringload's gate loads and the clock buffer's standby holds, which load the ring and buffer nodes but do not drive them. The per-device run was made at tt only.

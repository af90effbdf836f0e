# Model settles slower than the settling run

After the same 15 ps phase step the behavioural model of model/behavioural.py took 60, 40 and 84 ns to settle within 2 ps at tt, ss and ff, and the loop bench's settling run took 48, 32 and 60 ns. The model is 25 %, 25 % and 40 % slower, against the 20 % that the specification allows, so model_agreement is not met.

The two responses have the same shape, but the model's falls more slowly from the start. At tt, six cycles after the step the settling run was at 6.9 ps and the model at 10.3 ps. We reran the model at tt with every fitted Kpd scaled up, all else kept. With 1.3 times the fitted Kpd it settled in 44 ns and stayed within 1.1 ps of the settling run over the first eight cycles, and with 1.6 times it took 36 ns. The loop's gain in the settling run is therefore about 1.3 times the model's at tt.

We have not found where the gain goes missing. Two places differ between the two runs. The fit's Kpd comes from the detector sweep, which drives the sampler from anti-phase sines of 0.5 V peak to peak through 200 ohm, while the settling run's ring drives it rail to rail with edges close to the inverter ring's. If the gm does not clip fully at both ends with the sine, the sweep reads a lower gain. The model's filter also leaves out the ring header's gate capacitance on vtune and the tuning switch, which the settling run carries on transistors. Settling times come in whole reference cycles, so a difference of one cycle at 48 ns is already 8 %.

The row stays open with these figures. The next step is a detector sweep driven by the ring's own waveform, or by the fitted ring's output stages, compared with the 1.3 found here.

# Model settles slower than the settling run

After the same 15 ps phase step the behavioural model of model/behavioural.py took 60, 40 and 84 ns to settle within 2 ps at tt, ss and ff, and the loop bench's settling run took 48, 32 and 56 ns. The model is 25 %, 25 % and 50 % slower, against the 20 % that the specification allows, so model_agreement is not met by the bench as committed.

The two responses part early. At tt, six cycles after the step the settling run was at 6.9 ps and the model at 10.3 ps, while both end on the same tail. The model's detector is a window of width 2 linear_s around the lock time, in which the tail current flows with the sign of the ring's phase, so its charge saturates once the error passes linear_s. The fit gives linear_s as the half-range over which the measured charge curve stays within 5 % of a straight line, 6.5 to 7.0 ps. The measured curve goes on rising well beyond that: at tt it holds 0.61 fC at 14 ps and saturates at 0.82 fC, while the model stops at the tail times 13 ps, 0.39 fC. After a 15 ps step the model therefore corrects with about two thirds of the charge that the transistor detector delivers.

We checked this by rerunning the model with the same fits and only linear_s changed to qsat / (2 tail), so that the model saturates at the measured charge (13.4, 17.9 and 12.0 ps at tt, ss and ff). It then settled in 44, 28 and 68 ns, 8 %, 13 % and 21 % from the settling run, and at tt it stayed within 1.2 ps of the settling run over the first ten cycles. Scaling Kpd by 1.3 instead gave 44 ns at tt as well, but it moves the small-signal gain, which the bandwidth rows use. A detector sweep with a ring swing of 0.65 V in place of 0.5 V gave 0.593 against 0.609 uA/rad, so the sweep's sine stand-in is not the cause.

The fix belongs to the model's detector, which should saturate at the measured charge rather than at the end of the linear range, or follow the measured charge curve. The row stays open until the model carries it, and ff may need more than that. Settling times come in whole reference cycles, so one cycle at 48 ns is already 8 %.

## Where it stands

The model in model/ now sizes its detector window from the measured saturated charge (see the note on the detector plateau). In the sign-off run on commit 3cf9a04 the model settled in 56, 28 and 80 ns against the settling run's 48, 32 and 56 ns, which is 16.7 % at tt and 12.5 % at ss, both met, and 42.9 % at ff, missed. That run is the only one behind these figures. At ff the model still settles six cycles later than the transistor detector, so the ff row stays on the pending list until the model's detector follows the measured charge curve more closely there.

# Bias preset string on in standby, and slow preset settling

## Symptom

The resistor string that makes vmid, vlo and vhi drew 157 uA (110 uW) whenever en was high. In standby en stays high, because the pulser must keep clocking the logic through refb, so the string burned more than the whole standby budget.

Measuring the preset path for its new duty showed a second problem. After a vsel change the filter took 420 to 548 ns at ss to settle within 1 mV of a 50 mV step, and 568 ns for the 100 mV step from vlo to vhi (filter bench). The Kvco count waits 64 reference cycles (256 ns) after each vsel change.

## Cause

The string's switch was gated by en, the same pin that keeps the bias core, the pulser and the clock buffer on.

The settling time constant was 114 to 142 ns on the 54 pF of C1 at ss. Operating points at ss put about 1.4 kohm in the string's Thevenin resistance and 0.55 to 1.1 kohm in the filter's switches. The vmid path was the worst, because two 128-fin PMOS in series passed 0.285 V with their gates at 0, only 0.285 V of gate drive.

## Fix

The string switch has its own pin, pre_en, which the logic raises only while it presets the filter. With pre_en low the taps rise to vdd, so the filter's preset switches see their gates 0.3 V or more below their sources.

The string is now 14 x 70 ohm with a 240-fin switch (23 ohm), which draws 0.71 mA (511 uW at tt, bias bench) while pre_en is high. In the filter, vmid is selected by a 192-fin NMOS whose gate is the NOR of vsel1 and vsel0, and the tap select and preset switches grew from 64 to 192 fins. The filter bench now gives:

| Corner | vmid to vlo (50 mV) | vlo to vhi (100 mV) | vhi to vmid (50 mV) | Droop in hold, 100 us |
|---|---|---|---|---|
| ss | 110 ns | 150 ns | 124 ns | 0.098 mV (0.040 before) |
| tt | 74 ns | 102 ns | 82 ns | 0.129 mV |
| ff | 50 ns | 66 ns | 54 ns | 0.255 mV |

The settling times include about 10 ns of lag from the bench's 20 ns smoothing. The wider switches raised the droop in the filter bench, which stays well below the 1 mV budget. The bias core and ibhold do not depend on pre_en.

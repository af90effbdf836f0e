# The first search count started before the filter had settled

## Cause

Band search presets the filter on the edge that starts it, and its first window waited only BAND_SETTLE (8 cycles, 32 ns) before it began to count. After a cold start this is harmless, because the filter is preset through the whole 50-cycle bias wait. A search that starts from lock, after a slip, a count error, a write or a failed wake, finds the filter wherever the loop held it, anywhere on the tuning range, and 32 ns is about one time constant of the preset path.

The filter bench at ss on commit f478840 (`signoff sim signoff/tether.toml filter --corner ss`, schematic) gives that time constant. Its three preset steps (vmid to vlo, vlo to vhi, vhi to vmid) fall by 1/e in 26 to 31 ns, fitted on the filter_preset waveform between 20 mV and 1 mV of the final level, and it reports preset_settle_ns = 150 to within 1 mV. The design review (G5) takes 110 to 140 ns as the time constant. That range is the time to settle within 1 mV, or the time constant before the preset switches were widened (the note on the bias preset string), so with the present filter the cold start is not affected and the risk lies in the searches from lock. The bench starts with the bias string already on, while in the loop pre_en rises together with preset.

## Fix

The first step of every search now waits PRESET_SETTLE (64 cycles, 256 ns, eight time constants at ss), as the Kvco steps and the Preset state already did. The later search steps change only the band and keep BAND_SETTLE. A cold start gets 56 cycles (224 ns) longer. In the logic bench the cold start at N = 16 locked 6.21 us after reset against 5.98 us before. The model's cold start at ss on the stored case fit (`make model-case CORNER=ss`, behavioural loop with the logic through d_cosim) locked 6.85 us after reset with the logic of commit 9c32ca4, against 6.68 us with that of commit f478840 (`python3 model/behavioural.py tests/cases/fit_ss.json --runs cold`), on the same band 2 and gm code 4.

## Case

The logic bench's filter now follows a preset with a 32 ns time constant instead of 70 ns, and the bench checks at the start of every count that follows a preset (the first search step and both Kvco steps) that vctrl is within 1 mV of the preset level, the filter bench's settling tolerance. A new case moves the ring so that the locked loop holds the same frequency at vctrl = 0.45 V and then writes N, and a new cold start begins from a discharged filter.

Against the logic of commit f478840 the check failed in twelve cases and passed in the cold starts, including the one from 0 V. With the logic of commit 9c32ca4 no case failed and the worst residual was 0.05 mV (`signoff sim signoff/tether.toml logic`, Verilator, behavioural loop).

| Case | Residual when the first count began, f478840 |
|---|---|
| search from vctrl 0.45 V | 55.1 mV |
| N write, manual set | 30.2 mV |
| failed wake, standby in Wake | 28.2 mV |
| count error | 23.2 mV |
| band write with the manual bit clear, register readback | 7.9 mV |
| slip, N 16 to 12 in lock | 6.2 mV |
| standby during search | 5.7 mV |
| standby in Acquire, manual clear and set | 5.0, 5.1 mV |

At the steepest slope in the design review, 3.37 GHz/V at about 4 GHz, 55 mV moves the ring by 4.6 % at the start of the window, and the window's mean by about 0.6 %.

# Preset settling was too short for the Kvco count

## Symptom

The logic first allowed 32 reference cycles (128 ns) after each change of vsel before it counted. A run of the filter bench at tt (`signoff sim signoff/tether.toml filter --corner tt`, schematic) gave preset_settle_ns = 380, the time to settle within 1 mV, and its waveform showed that vctrl is still 18 mV short of vmid + 50 mV 128 ns after the step from vmid - 50 mV, and 12 mV off vmid 128 ns after the return to vmid. Averaged over the 256-cycle windows, the step seen by the count would have been about 98 mV instead of 100 mV, and Acquire would have started 12 mV away from vmid.

## Cause

The filter follows a preset step with a time constant of about 70 ns (read from the filter bench's preset waveform at tt), not the 20 ns we had assumed.

## Fix

PRESET_SETTLE is now 64 cycles (256 ns). From the same filter waveforms, the mean residual over a Kvco window is then 0.3 mV at most, so the counted step is within 0.4 % of 100 mV, and Acquire starts within 3 mV of vmid. The testbench's filter follows the preset with a 70 ns time constant. Cold start in the logic bench grew from about 5.5 us to 5.9 us.

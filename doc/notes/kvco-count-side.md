# Kvco counted on the side of the lock

The logic counts Kvco over the half of the preset span where the kept band will lock. The search's last count of that band at vmid tells the side. A band that counts above the target runs fast, so the loop will raise vctrl and lock above vmid (Kvco is negative), and a band below the target locks below vmid. A band that reads exactly the target is counted over the whole span.

| Kept band's read at vmid | First window | Second window | Each window |
|---|---|---|---|
| 65 or more (fast) | vmid | vhi | 512 cycles |
| exactly 64 | vlo | vhi | 256 cycles |
| 63 or less (slow) | vlo | vmid | 512 cycles |

E is still the count at the lower level less the count at the upper one, and the code is still GM_TARGET / D rounded half up and clamped to 1 to 7, with KVCO_FLOOR unchanged. The code has since read D bent to the slope at the lock from the lower window's excess over the target (note "Bandwidth and peaking at every N on measured slopes", section "A fourth change: the gm code bent to the lock"). KVCO_WINDOW is 512 cycles, and the whole span is counted in half of it, so a linear ring gives the same D in all three cases. Every window waits PRESET_SETTLE first.

## A band read on target

The search's count reads its true value rounded down or up, so a read of 64 means the band is within one count of the target either way. Such a band locks close to vmid, where neither half-span chord fits it. At ff, for example, a band that locked 13 mV below vmid on a local slope of -1.8 GHz/V could read fast and be counted over vmid to vhi at -3.1 GHz/V, which set gm code 2 and put the least bandwidth and the peaking at 4.40 MHz and 1.88 dB. The chord over vlo to vhi lies between the two halves and follows such a lock more closely. The Kvco step of this case takes 2 x (64 + 256) = 640 cycles, 512 fewer than a half-span count.

## Why

The loop locks wherever the kept band reaches N x 250 MHz, anywhere from vlo to vhi, and the ring's curve bends. At ss it is steeper above vmid and at ff flatter below it. A chord over vlo to vhi therefore misjudges the slope at the lock, and the bandwidth and peaking rows came within 15 % of their limits (see the design note "Bandwidth and peaking at every N on measured slopes", section "Bandwidth and peaking missed at ss"). The chord of the counted side follows the lock much more closely.

## Widths and timing

The edge counters stay at 12 bits. At the fast end the divided ring runs at 4.5 GHz / 12, which makes 768 periods in 512 cycles, so each counter moves by 768 and their sum by 1536 in a window, well inside the 12-bit and 13-bit differences. The step counter reaches 64 + 512 = 576 of its 1023. KVCO still clamps E at 255, which gives code 1 either way.

The Kvco step now takes 2 x (64 + 512) = 1152 cycles against 640, so every search grows by 512 cycles (2.05 us). The logic bench's cold starts lock 8.1 to 8.3 us after reset, and 9.3 us with the helper left 1.2 % slow. The model's cold start and relock runs were given 14 and 18 us of simulated time to leave room for this. The model bench was not run, so the cold_start figures of the README have not been measured again. They should be about 2 us longer.

## Benches

`fit.count_levels` turns a band's frequency at vmid, N and the preset levels into the two count levels, and every bench that emulates the count takes its side from it: the loop-gain and model benches' lock rows, the whole-loop bench's gm codes, the jitter bench and the spur bench. The per-N table's chord is now the chord of the counted side, and the loop-gain bench prints the lower level of that side.

The logic reads the side through the search's count, which may be one edge short or long. A band whose true count lies between two whole counts can read either, so it has two cases, and a band within one count of the target always has the whole span as one of them. `fit.count_case` turns a read into the two levels and the window, and `fit.count_sides` applies it to both reads of a band's true count, the nearer read first (the higher one on a tie). The bandwidth rows take every case, and their codes span all of them. The jitter bench and the model's gm code, which run one code at 4.0 GHz, take the nearer read (`fit.count_levels`), and the whole-loop and spur benches take the codes of both. The model's `kvco_count` reads the case from vsel: a step from vlo straight to vhi is the whole span, and its windows are half as long.

For example, at N = 16 a band at 4.02 GHz counts 64.3 edges in the search. It reads 64 (whole span in 256 cycles) or 65 (vmid to vhi in 512 cycles), and the rows judge the codes of both.

## Results

The logic bench (`signoff sim signoff/tether.toml logic`, Verilator, on 40259f5) gave 490 checks and 0 failures. Its new cases use a ring twice as steep above vmid as below, with bands 7 % apart. A band 2 % fast counts at vmid and vhi and sets gm code 2, a band 2 % slow counts at vlo and vmid and sets code 4, and the count over vlo to vhi would give code 3 in both. A band 2 % fast on a ring that is flat above vmid ends in cal_fail with a count at or below KVCO_FLOOR. The planted quad fault still fails three of the checks.

The loop-gain bench at ff (`signoff sim signoff/tether.toml loopgain --corner ff`, schematic ring points and Kpd with the model loop, run from the tree committed as 40259f5) gave bw_min_mhz = 5.17, bw_max_mhz = 10.10 and peaking_db = 1.66, with vmid = 0.313 V, vlo = 0.261 V and vhi = 0.366 V. This ring is the one before the new band plan, so the figures differ from the emulation that proposed the change. Every fast band was counted from vmid up and set code 2, and every slow band locked within 17 mV of vmid and set code 4 or 5.

| N | Band | Lock vctrl | Local slope | Counted side | Counted chord | Count | gm code | Bandwidth | Peaking |
|---|---|---|---|---|---|---|---|---|---|
| 12 | 31 | 0.323 V | -2.01 GHz/V | vmid to vhi | -2.49 GHz/V | 22.37 | 2 | 5.60 MHz | 1.56 dB |
| 13 | 28 | 0.298 V | -1.62 GHz/V | vlo to vmid | -1.44 GHz/V | 11.97 | 4 to 5 | 6.07 to 9.75 MHz | 1.47 dB |
| 13 | 27 | 0.338 V | -2.67 GHz/V | vmid to vhi | -2.71 GHz/V | 22.50 | 2 | 6.89 MHz | 1.35 dB |
| 14 | 25 | 0.297 V | -1.73 GHz/V | vlo to vmid | -1.54 GHz/V | 11.84 | 4 to 5 | 6.01 to 9.61 MHz | 1.48 dB |
| 14 | 24 | 0.337 V | -2.79 GHz/V | vmid to vhi | -2.91 GHz/V | 22.45 | 2 | 6.67 MHz | 1.38 dB |
| 15 | 22 | 0.317 V | -2.31 GHz/V | vmid to vhi | -3.07 GHz/V | 22.11 | 2 | 5.17 MHz | 1.66 dB |
| 16 | 20 | 0.298 V | -1.96 GHz/V | vlo to vmid | -1.75 GHz/V | 11.80 | 4 to 5 | 5.95 to 9.52 MHz | 1.49 dB |
| 16 | 19 | 0.346 V | -3.54 GHz/V | vmid to vhi | -3.30 GHz/V | 22.26 | 2 | 7.46 MHz | 1.28 dB |
| 17 | 18 | 0.296 V | -2.01 GHz/V | vlo to vmid | -1.83 GHz/V | 11.61 | 4 to 5 | 5.78 to 9.15 MHz | 1.53 dB |
| 17 | 17 | 0.344 V | -3.64 GHz/V | vmid to vhi | -3.47 GHz/V | 22.06 | 2 | 7.20 MHz | 1.31 dB |
| 18 | 16 | 0.303 V | -2.32 GHz/V | vlo to vmid | -1.92 GHz/V | 11.51 | 4 to 5 | 6.27 to 10.10 MHz | 1.44 dB |

The model bench, tt and ss were not run here.

## Results with the whole-span case

The logic bench (`signoff sim signoff/tether.toml logic`, Verilator, on the tree committed as a8575f0) gave 531 checks and 0 failures. Its new case puts band 15 exactly on target on the ring that is twice as steep above vmid. The search reads 64, Kvco is counted at vlo and then vhi in two windows of 256 cycles, KVCO reads 39 (38.4 ideal) and the gm code is 3, where either half of the span would give 2 or 4. The reset test passed, and the planted quad fault still fails three checks.

The loop-gain bench at ff (`signoff sim signoff/tether.toml loopgain --corner ff`, schematic ring points and Kpd with the model loop, run from the tree committed as 58f4f20) gave bw_min_mhz = 4.71, bw_max_mhz = 11.06 and peaking_db = 1.78, with vmid = 0.313 V and vlo = 0.261 V. The bands at N = 14 and 17 count 63.6 and 63.7 in the search, so they read 63 or 64. They are now judged on the whole span and the slow side, where a read of 64 was taken as fast before. The least bandwidth now comes from N = 13, band 28, counted below vmid at code 4.

| N | Band | Lock vctrl | Local slope | Counted span | Counted chord | Count | gm code | Bandwidth | Peaking |
|---|---|---|---|---|---|---|---|---|---|
| 13 | 28 | 0.269 V | -1.18 GHz/V | vlo to vmid | -1.46 GHz/V | 12.08 | 4 to 5 | 4.71 to 6.85 MHz | 1.78 dB |
| 13 | 27 | 0.348 V | -3.08 GHz/V | vmid to vhi | -2.81 GHz/V | 23.36 | 2 | 8.03 MHz | 1.21 dB |
| 14 | 26 | 0.300 V | -1.81 GHz/V | vlo to vhi | -2.24 GHz/V | 17.30 | 3 to 5 | 6.09 to 10.14 MHz | 1.47 dB |
| 17 | 21 | 0.305 V | -2.37 GHz/V | vlo to vhi | -2.72 GHz/V | 17.28 | 3 to 5 | 6.55 to 11.06 MHz | 1.40 dB |

The table gives the rows of N = 13, 14 and 17 only. The codes of each row span every case its band can read. The model bench, tt and ss were not run here.

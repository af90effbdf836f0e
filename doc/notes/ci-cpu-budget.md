# CPU of the sign-off run over its budget

The sign-off run must stay under about 200 CPU-minutes summed over every process. On 76ef629 it took 201.5 minutes. The split ring and the ringload cell had doubled the ring's transistors, and every bench that places the ring grew with it.

Three cuts went in before the run on 6577bc8.

- The loop bench fits only what the settling model reads. It holds gm code 4 and never stops the ring, so the gain runs of codes 1 and 7 and the wake runs are left out. Its fit went from 358 to 400 s a corner down to 160 to 250 s, and to 121 s at tt once the gain blocks of code 4 at 0.15 and 0.45 V, which the settling model never reads, were left out as well (commit 740f54f, after the last sign-off run).
- The ten-cycle check and the settling run start their calibration from short kick probes (0.3 ns) and coarse runs (5 ns) without the reference, as the spur bench did. The check then needs one or two 14 ns calibration runs instead of three or four.
- Every ring deck with the loop's loads holds its largest step under a ceiling for the corner (doc/notes/ring-time-step-vctrl.md), so the ring sweep no longer runs twice. The ring bench at tt went from 498 to about 350 s in runs made one at a time.

The table gives the CPU-minutes of each bench, summed over its corners, from three CI runs on clean clones. The run on e4020f4 was stopped after its spec check, because the jitter estimate at ss had blown up (doc/notes/jitter-frozen-point.md).

| Bench | 76ef629 | e4020f4 | 6577bc8 |
|---|---|---|---|
| loop | 71.7 | 58.1 | 74.1 |
| model | 35.6 | 32.4 | 43.6 |
| ring | 22.1 | 16.7 | 22.6 |
| quad | 19.1 | 17.7 | 23.2 |
| spur | 8.9 | 7.8 | 11.1 |
| slip margin | 4.7 | 4.3 | 6.9 |
| standby | 2.4 | 2.3 | 3.4 |
| gm fault (model bench at three corners) | 31.1 | not run | 40.9 |
| whole run | 201.5 | not finished | 233.2 |

The code of the ring bench is the same on e4020f4 and 6577bc8, yet it took 338 s at tt in the first and 458 s in the second, an hour apart, and every other bench moved by the same 25 to 40 %. CPU-minutes on this machine therefore move by a third from run to run, and the cuts above were hidden by a slow run. Scaled by the ring bench, 6577bc8 would have taken about 175 minutes at the speed of the e4020f4 run.

The flow (about 12 minutes) and the layout fault still have to join, so roughly 50 minutes must come out to stay under the budget in a slow run. The model bench runs six times (three corners, and three more for the gm fault), at 13 to 15 minutes each in a slow run, so it is where a cut counts most. Its fit (about 7 minutes, of which the gain runs of codes 1 and 7 and the wake runs take 4) and the jitter estimate's two ISF transients (about 4 minutes) are the largest parts. The loop bench's settling run (210 ns, 7 to 10 minutes with its calibration) and ten-cycle check (46 ns, 7 to 14 minutes with its calibration, the most at ff, where it runs at a 3 ps step) come next.

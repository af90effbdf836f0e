# make budget stopped on a missing cell and a stale stored fit

`make budget CORNER=tt` on commit c9b0ce4 stopped in its first ring run with "unknown subckt: ... ringload". The ring decks place the loop's loads on every ring node since the ringload cell joined them, but the budget bench's cell list in signoff/tether.toml was never given ringload, so signoff left that cell out of the bench's netlist. The model bench, which runs the same jitter estimate, lists every cell and was not affected, so the sign-off never saw it.

With ringload listed, the bench stopped again on its own check that the ring runs near 4.0 GHz: 3.875 GHz in band 9 at 0.272 V. The stored fit in tests/cases/budget_tt.json came from a model bench run before the ring's forward devices were split and ringload was added, and the heavier ring now needs band 8 at 0.299 V for 4.0 GHz.

The budget bench now lists ringload, and the stored cases were written again by `benches/jitter.py --case` from the model bench's fit.json at each corner, each naming its run. A stored case is only as good as the ring it was fitted to, so it must be written again whenever the ring or its loads change.

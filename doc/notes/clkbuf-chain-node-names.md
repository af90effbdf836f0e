# Ring bench start state lost the buffer nodes after the chain redraw

## Symptom

After the clock buffer was drawn as one chain cell placed four times, a small ngspice deck with the ring bench's `.ic` names for the buffer (`v(xclkbuf.mi)` and its three siblings) printed "IC on non-existent node - xclkbuf.mi, ignored" and ran on. The deck neither failed nor flagged the run, so the ring, quad and model benches would have started the buffer's first-stage outputs from their operating point instead of the running snapshot.

## Cause

The first-stage outputs moved into the chain subcircuit. Their hierarchical names are now `xclkbuf.xi.mid`, `xclkbuf.xib.mid`, `xclkbuf.xq.mid` and `xclkbuf.xqb.mid`. The shared footer stays `xclkbuf.foot`. ngspice treats an `.ic` on an unknown node as a warning, and benches/spice.py does not count that warning as fatal.

## Fix

The ring bench (benches/ring.py) and the wake-up runs of the fit (benches/fit.py) now name the chain nodes. The same probe deck with the new names prints no warning. A renamed internal node of any cell that a bench starts by `.ic` needs the same check, because the warning alone does not stop a run.

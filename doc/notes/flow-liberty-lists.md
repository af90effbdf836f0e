# The timing script read the wrong Liberty files

## Symptom

The first run of the flow bench's timing script stopped with `'BUFx2_ASAP7_75t_R' not found` while the SDC was read.

## Cause

The script's Liberty lists were written by a pattern over the platform's NLDM folder. The buffers' library has a different date in its file name (220122) from most of the others (211120), so the pattern found no buffer library at either corner.

## Fix

The bench asks the flow's own make for SLOW_LIB_FILES and FAST_LIB_FILES (`make print-NAME` with flow/config.mk), so the timing uses exactly the libraries that the flow repaired against. An empty list fails the bench. The warnings STA-1111 on the XOR, XNOR and half-adder cells that remain come from an extra arc in the fast library and do not change the figures.

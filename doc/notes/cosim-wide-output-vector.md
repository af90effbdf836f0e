# Top bits of the d_cosim output vector were wrong

## Symptom

The first d_cosim wrapper of tether_ctrl packed every output, the register read port included, into one 35-bit vector. In the load deck the lower 31 bits were right, but en, run and gm_en read low and cp_en read high at 290 ns, when the logic was in band search (en, run high, cp_en low). The same logic in Verilator alone gave the right values.

## Cause

Verilator passes a port wider than 32 bits as a 64-bit word, and ngspice 45's d_cosim does not carry bit 31 and above of such a port correctly. A probe with a 35-bit output that switches between 0x2aaaaaaaa and 0x555555555 read back 0x5d5555555 after the switch: bit 31 kept its first value. In the wrapper, bits 31 to 34 were wrong.

## Fix

The wrapper leaves out the register read port, so the output vector is 27 bits wide and the input vector 17. Every d_cosim vector of the project stays below bit 31. The deck reads lock and both failure bits from their own pins. `make cosim` builds the library and checks en, run, rstb, cp_en, preset and the band, gm and N codes in reset and in band search.

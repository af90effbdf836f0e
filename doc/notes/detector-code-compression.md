# Tail codes compressed at ss

## Symptom

In a DC run with the pulse held high, codes 5, 6 and 7 gave 28.9, 31.4 and 32.5 uA at ss (0.665 V, 125 C) instead of 30, 36 and 42 uA, and code 1 gave 8.3 uA.

## Cause

With its gate at 0 V the conducting PMOS of the pair has its source only about 0.4 V above vss, and the steering switch and mirror diode below it needed more than that at 42 uA: the 8-fin switch had only 0.3 V of gate drive above the diode. The pair dropped into triode and the tail lost its headroom. The low codes ran high because the 21 nm mirrors were sensitive to their drain voltages.

## Fix

Pair, steering switches and mirror diodes are 16 fins, so the diode sits lower and the switch has more drive. The bias mirrors (input diode, legs, PMOS diode and tail) are twice the minimum length. In the same DC run (sink side) codes 1 to 7 then gave 6.9 to 40.8 uA at ss and 6.9 to 43.0 uA at ff.

# Logic testbench failed six checks on its first run

## Symptom

The first run of the logic testbench reported 6 failures in 233 checks: cal_fail not seen in three cases where calibration cannot succeed, wake_fail not seen at the fallback to band search, and band search reported in the standby case and the manual band write, where the logic went straight to wake or to Acquire.

## Cause

Both were testbench faults. The status outputs are registered, so cal_fail and wake_fail rise one refb edge after the state that sets them, while the testbench checked them on the same edge. The record of visited states also still held the band search of the lock that set up each case.

## Fix

The testbench waits two edges after the state change before it checks a status output, and the record of visited states and helper events is cleared once the lock that sets up a case is reached. The run then gave no failure. Six mutations of the logic (the helper left on in lock, quad ignored by the loss-of-lock detector, rstb high in standby, the helper turned off after one matched window, the neighbour comparison reversed, no neighbour try after the Acquire timeout) each failed between 3 and 54 checks.

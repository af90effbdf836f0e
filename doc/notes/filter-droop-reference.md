# Droop at ss doubled when the hold edge moved

Moving the rising edge of hold 80 ns later after the release of preset raised the droop at ss from 0.10 to 0.22 mV, although the hold itself had not changed.

In normal operation the off outputs of the gm and the charge pump leak a few tens of nA into iin at 125 C. That current flows through R1 into C1, so vctrl sits I x R1 (about 0.2 mV here) above the voltage stored on C1. At the hold edge the input is isolated, the current stops and vctrl falls back to C1. Taking vctrl just before the edge as the start counted that offset as droop. In a closed loop the transconductor cancels the leakage, so the offset belongs to the bench and not to standby.

The bench now times the 100 us from 100 ns after the hold edge, when vctrl has settled onto C1, and reports the step of the edge itself separately as hold_step_mv (vctrl after the edge against C1 just before it). The step is below 0.02 mV at every corner and crossing that was run.

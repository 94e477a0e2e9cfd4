* Stand-in core that never starts: no current anywhere, and no diode node n1 for the
* loop-gain probe.
.subckt core VDDA VSS EN_H ENB_H VBP VBPC IBIAS ICORE VCLAMP
Rbias IBIAS VSS 1meg
Ricore ICORE VSS 1meg
Rvbp VBP VDDA 1meg
Rvbpc VBPC VDDA 1meg
Rclamp VCLAMP VSS 1meg
.ends

* Stand-in supply monitor that never asserts CORE_OK and never releases HOLD_H,
* so no trip point exists.
.subckt supply_monitor VDDA VDDD VSS ICORE CORE_OK HOLD_H
Rcore ICORE VSS 1meg
Rok CORE_OK VSS 1k
Bhold HOLD_H VSS V = v(VDDA)
.ends

* Stand-in supply monitor: CORE_OK crosses VDDD/2 at VDDA 2.5 V, or where VDDD*(VDDD - 0.85 V)/0.2 V
* reaches half the final VDDD while VDDD ramps; HOLD_H crosses VDDA/2 at VDDD 0.6 V.
.subckt supply_monitor VDDA VDDD VSS ICORE CORE_OK HOLD_H
Rcore ICORE VSS 1meg
* Each flag ramps over 0.2 V, so the threshold that the bench takes moves its answer.
Bok CORE_OK VSS V = v(VDDD)*min(max((v(VDDA) - 2.4)/0.2, 0), 1)*min(max((v(VDDD) - 0.85)/0.2, 0), 1)
Bhold HOLD_H VSS V = v(VDDA)*min(max((0.7 - v(VDDD))/0.2, 0), 1)
.ends

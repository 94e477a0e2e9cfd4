* Stand-in mirror tree for the window bench: SENSE carries the current of IDAC at once, times
* a drift that is off here, and each output carries it scaled by its own sensitivity to the
* SENSE voltage about 0.6 V (0.1 /V, and 0.2 /V on IOUT1).
.subckt mirror_tree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE
.param s0=0.1 s1=0.2 s2=0.1 s3=0.1 drift=0
Rbias IBIAS VSS 100k
Ren EN_H VSS 1meg
Vport IDAC VSS 1
Bsense VDDA SENSE I = i(Vport)*(1 + drift*time)
Bout0 IOUT0 VSS I = i(Vport)*(1 + s0*(v(SENSE) - 0.6))
Bout1 IOUT1 VSS I = i(Vport)*(1 + s1*(v(SENSE) - 0.6))
Bout2 IOUT2 VSS I = i(Vport)*(1 + s2*(v(SENSE) - 0.6))
Bout3 IOUT3 VSS I = i(Vport)*(1 + s3*(v(SENSE) - 0.6))
.ends

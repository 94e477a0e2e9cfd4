* Stand-in mirror tree: SENSE sources 10 uA and the outputs sink 1.0, 0.99, 1.02 and 0.995 of it
* at 1.2 V, with output slopes of 0.4, 0.2, 1.0 and 0.5 %/V.
.subckt mirror_tree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE
Ridac IDAC VSS 100k
Rbias IBIAS VSS 100k
Ren EN_H VSS 1meg
Isense VDDA SENSE 10u
Bout0 IOUT0 VSS I = 10u*(1 + 0.004*(v(IOUT0) - 1.2))
Bout1 IOUT1 VSS I = 9.9u*(1 + 0.002*(v(IOUT1) - 1.2))
Bout2 IOUT2 VSS I = 10.2u*(1 + 0.01*(v(IOUT2) - 1.2))
Bout3 IOUT3 VSS I = 9.95u*(1 + 0.005*(v(IOUT3) - 1.2))
.ends

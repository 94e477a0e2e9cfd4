* Stand-in mirror tree: SENSE sources 10 uA and the outputs sink 1.0, 0.99, 1.02 and 0.995 of it.
.subckt mirror_tree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE
Ridac IDAC VSS 100k
Rbias IBIAS VSS 100k
Ren EN_H VSS 1meg
Isense VDDA SENSE 10u
Iout0 IOUT0 VSS 10u
Iout1 IOUT1 VSS 9.9u
Iout2 IOUT2 VSS 10.2u
Iout3 IOUT3 VSS 9.95u
.ends

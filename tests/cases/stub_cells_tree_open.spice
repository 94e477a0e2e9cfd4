* Stand-in mirror tree whose SENSE source is open.
.subckt mirror_tree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE
Ridac IDAC VSS 100k
Rbias IBIAS VSS 100k
Ren EN_H VSS 1meg
Rsense SENSE VSS 1meg
Iout0 IOUT0 VSS 10u
Iout1 IOUT1 VSS 10u
Iout2 IOUT2 VSS 10u
Iout3 IOUT3 VSS 10u
.ends

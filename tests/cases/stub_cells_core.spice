* Stand-in core: loop gain 0.4 at n1, IBIAS 1.0417 uA scaled by VDDA/3 V below 3 V,
* ICORE 0.5 uA, 4 uA of its own, VCLAMP 0.55 VDDA.
.subckt core VDDA VSS EN_H ENB_H VBP VBPC IBIAS ICORE VCLAMP
.param gain=0.4 rload=1meg ibase=0.5u
Bmirror VDDA n1 I = gain*v(n1)/rload + ibase*min(v(VDDA)/3, 1)
R1 n1 VSS {rload}
C1 n1 VSS 10f
Bbias VDDA IBIAS I = 15/12*(gain*v(n1)/rload + ibase*min(v(VDDA)/3, 1))
Bicore VDDA ICORE I = 0.5u
Bown VDDA VSS I = 4u
Bvbp VBP VSS V = v(VDDA) - 1.0
Bvbpc VBPC VSS V = v(VDDA) - 1.5
Bclamp VCLAMP VSS V = 0.55*v(VDDA)
.ends

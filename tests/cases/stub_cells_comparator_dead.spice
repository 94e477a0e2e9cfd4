* Stand-in comparator that never decides: DEC stays low, the inner nodes out1, out2 and
* inp_i do not exist, and it draws 40 nA from VDDD.
.subckt comparator VDDD VSS VCLAMP INP INN PH_RST PH_PRE PH_AMP PH_LAT DEC
Rq q VSS 1meg
Rqb qb VSS 1meg
Rdec DEC VSS 1meg
Bsupply VDDD VSS I = 40n
.ends

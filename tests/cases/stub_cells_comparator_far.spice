* Stand-in comparator: decides DEC high when INP exceeds INN by 60 mV, preamplifier gain 20,
* 40 nA from VDDD plus 1 uA while PH_AMP is high, inner input clamped 0.65 V under VCLAMP.
.subckt comparator VDDD VSS VCLAMP INP INN PH_RST PH_PRE PH_AMP PH_LAT DEC
.param offset=60m gain=20 leak=40n iamp=1u drop=0.65
Bpass_p inp_i VSS V = min(v(INP), v(VCLAMP) - drop)
Bpass_n inn_i VSS V = min(v(INN), v(VCLAMP) - drop)
Bout1 out1 VSS V = 0.5 - gain/2*(v(inp_i) - v(inn_i) - offset)
Bout2 out2 VSS V = 0.5 + gain/2*(v(inp_i) - v(inn_i) - offset)

* LATCH
* q follows the sign of the preamplifier output while PH_LAT is high and holds otherwise.
Bq VSS q I = 10u*(1 + tanh((v(PH_LAT) - v(VDDD)/2)/10m))*(v(VDDD)*(v(out2) > v(out1)) - v(q))
Cq q VSS 10f
Rq q VSS 1e12
Bqb qb VSS V = v(VDDD) - v(q)
Bdec DEC VSS V = v(q)
Bsupply VDDD VSS I = leak + iamp*v(PH_AMP)/v(VDDD)
.ends

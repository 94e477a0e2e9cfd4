* Stand-in cells of the bias path for the benches that search the trim themselves: an ideal
* DAC of 94 fixed units and the trim word, 80.3 nA a unit and 0.2%/V of VDDA, a supply flag
* at VDDA 2.2 V, and SENSE lagging IDAC by 20 ns. One output has 2% more gain and twice the
* line sensitivity, another has 3% less gain and twice the output conductance.

.subckt core VDDA VSS EN_H ENB_H VBP VBPC IBIAS ICORE VCLAMP
Rvbp VBP VDDA 1meg
Rvbpc VBPC VDDA 1meg
Rbias IBIAS VSS 1meg
Ricore ICORE VSS 1meg
Rclamp VCLAMP VSS 1meg
.ends

.subckt supply_monitor VDDA VDDD VSS ICORE CORE_OK HOLD_H
.param flag=2.2
Bok CORE_OK VSS V = v(VDDD)*(v(VDDA) > flag)
Bhold HOLD_H VSS V = v(VDDA)*(v(VDDD) < 0.6)
.ends

.subckt level_shifter VDDD VDDA VSS HOLD_H IN OUT OUTB
Bout OUT VSS V = v(VDDA)*(v(IN) > v(VDDD)/2)*(v(HOLD_H) < v(VDDA)/2)
Boutb OUTB VSS V = v(VDDA) - v(OUT)
.ends

.subckt trim_dac VDDA VSS VBP VBPC T_H6 T_H5 T_H4 T_H3 T_H2 T_H1 T_H0 TB_H6 TB_H5 TB_H4 TB_H3 TB_H2 TB_H1 TB_H0
+ HALF_H HALFB_H IDAC
.param unit=80.3n fixed=94 line=0.002
Bcode code VSS V = 64*(v(T_H6) > v(VDDA)/2) + 32*(v(T_H5) > v(VDDA)/2) + 16*(v(T_H4) > v(VDDA)/2)
+ + 8*(v(T_H3) > v(VDDA)/2) + 4*(v(T_H2) > v(VDDA)/2) + 2*(v(T_H1) > v(VDDA)/2) + (v(T_H0) > v(VDDA)/2)
+ + 0.5*(v(HALF_H) > v(VDDA)/2)
Bdac VDDA IDAC I = unit*(fixed + v(code))*(1 + line*(v(VDDA) - 2.7))
.ends

.subckt mirror_tree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE
.param line=0.002 slope=0.004 lag=20n
Rbias IBIAS VSS 1meg
Ren EN_H VSS 1meg

* COPY
* copy is 1 V for 10 uA into IDAC.
Vroot IDAC VSS 0
Fcopy VSS copy Vroot 1
Rcopy copy VSS 100k
Ccopy copy VSS {lag/100k}

* OUTPUTS
Bsense VDDA SENSE I = v(copy)/100k
Bout0 IOUT0 VSS I = v(copy)/100k*(1 + slope*(v(IOUT0) - 1.2))
Bout1 IOUT1 VSS I = 1.02*v(copy)/100k*(1 + line*(v(VDDA) - 2.7))*(1 + slope*(v(IOUT1) - 1.2))
Bout2 IOUT2 VSS I = 0.97*v(copy)/100k*(1 + 2*slope*(v(IOUT2) - 1.2))
Bout3 IOUT3 VSS I = v(copy)/100k*(1 + slope*(v(IOUT3) - 1.2))
.ends

* Stand-in top for the power benches' measures: the bench tests' stand-in top, whose VDDD current
* rises by 2.7 uA while WUP is high and not with WDN.
.subckt lavbiascal VDDA VDDD VSS EN VREF SENSE IOUT0 IOUT1 IOUT2 IOUT3
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_RST PH_PRE PH_AMP PH_LAT DEC CORE_OK
+ WUP WDN WIDE
.param unit=80.3n fixed=94 line=0.002 slope=0.004 flag=2.2
Bcode code VSS V = 64*(v(TRIM6)>0.6) + 32*(v(TRIM5)>0.6) + 16*(v(TRIM4)>0.6) + 8*(v(TRIM3)>0.6)
+ + 4*(v(TRIM2)>0.6) + 2*(v(TRIM1)>0.6) + (v(TRIM0)>0.6) + 0.5*(v(HALF)>0.6)
Bscale scale VSS V = unit*(fixed + v(code))*(1 + line*(v(VDDA) - 2.7))*(v(EN)>0.6)
Rscale scale VSS 1meg
Bsense VDDA SENSE I = v(scale)
Bout0 IOUT0 VSS I = v(scale)*(1 + slope*(v(IOUT0) - 1.2))
Bout1 IOUT1 VSS I = 1.02*v(scale)*(1 + line*(v(VDDA) - 2.7))*(1 + slope*(v(IOUT1) - 1.2))
Bout2 IOUT2 VSS I = 0.97*v(scale)*(1 + 2*slope*(v(IOUT2) - 1.2))
Bout3 IOUT3 VSS I = v(scale)*(1 + slope*(v(IOUT3) - 1.2))
Bok CORE_OK VSS V = v(VDDD)*(v(VDDA) > flag)*(v(EN)>0.6)
Bdec DEC VSS V = v(VDDD)*(v(SENSE) > v(VREF))
Bidda VDDA VSS I = 47u*(v(EN)>0.6)
Biddd VDDD VSS I = 20u*(v(EN)>0.6)
Bwindow VDDD VSS I = 2.7u*(v(WUP)>0.6)
.ends

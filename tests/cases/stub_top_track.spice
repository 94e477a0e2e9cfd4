* Stand-in top for the track bench: an ideal DAC and comparator, the window at SENSE, outputs
* that follow the code through a 0.5 us lag, and until 60 us two outputs that move with the
* amplify phase, one 0.03% up and one 0.045% down.
.subckt lavbiascal VDDA VDDD VSS EN VREF SENSE IOUT0 IOUT1 IOUT2 IOUT3
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_RST PH_PRE PH_AMP PH_LAT DEC CORE_OK
+ WUP WDN WIDE
.param unit=80.3n fixed=94 flag=3.0 lag=0.5u rise=3e-4 fall=4.5e-4 ripple_end=60u
Bcode code VSS V = 64*(v(TRIM6)>0.6) + 32*(v(TRIM5)>0.6) + 16*(v(TRIM4)>0.6) + 8*(v(TRIM3)>0.6)
+ + 4*(v(TRIM2)>0.6) + 2*(v(TRIM1)>0.6) + (v(TRIM0)>0.6) + 0.5*(v(HALF)>0.6)
Bscale scale VSS V = unit*(fixed + v(code))*(v(EN)>0.6)
Rlag scale slow 1k
Clag slow VSS {lag/1k}
Bwindow window VSS V = unit*(0.625 + 0.375*(v(WIDE)>0.6))*((v(WUP)>0.6) - (v(WDN)>0.6))
Rwindow window VSS 1meg
Bsense VDDA SENSE I = v(scale) + v(window)
Bout0 IOUT0 VSS I = v(slow)
Bout1 IOUT1 VSS I = v(slow)*(1 + rise*(v(PH_AMP)>0.6)*(time < ripple_end))
Bout2 IOUT2 VSS I = v(slow)*(1 - fall*(v(PH_AMP)>0.6)*(time < ripple_end))
Bout3 IOUT3 VSS I = v(slow)
Bok CORE_OK VSS V = v(VDDD)*(v(VDDA) > flag)*(v(EN)>0.6)
Bdec DEC VSS V = v(VDDD)*(v(SENSE) > v(VREF))
.ends

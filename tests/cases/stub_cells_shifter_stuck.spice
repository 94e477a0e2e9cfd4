* Stand-in level shifter whose OUT rises 40 ns after IN and never falls again,
* whatever IN and HOLD_H do.
.subckt level_shifter VDDD VDDA VSS HOLD_H IN OUT OUTB
.param delay_rise=40n delay_fall=25n idd_high=30n idd_low=12n
* ramp slews at 1.8 V over the delay towards its target, so OUT crosses 1.8 V of a 3.6 V VDDA
* exactly one delay after IN crosses VDDD/2.
Btarget target VSS V = v(VDDA)*(1 + tanh((v(IN) - v(VDDD)/2)/1m))*(1 - tanh((v(HOLD_H) - v(VDDA)/2)/1m))/4
Bramp VSS ramp I = 1p*1.8/delay_rise*max(tanh((v(target) - v(ramp))/10m), 0)
Cramp ramp VSS 1p
Rramp ramp VSS 1e12
Bout OUT VSS V = v(ramp)
Boutb OUTB VSS V = v(VDDA) - v(ramp)
Bidd VDDA VSS I = v(ramp) > v(VDDA)/2 ? idd_high : idd_low
.ends

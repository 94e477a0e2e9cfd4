* Stand-in level shifter: OUT crosses VDDA/2 40 ns after IN rises and 25 ns after it falls,
* draws 30 nA from VDDA with OUT high and 12 nA with OUT low, and HOLD_H forces OUT low.
.subckt level_shifter VDDD VDDA VSS HOLD_H IN OUT OUTB
.param delay_rise=40n delay_fall=25n idd_high=30n idd_low=12n
* ramp slews at 1.8 V over the delay towards its target, so OUT crosses 1.8 V of a 3.6 V VDDA
* exactly one delay after IN crosses VDDD/2.
Btarget target VSS V = v(VDDA)*(1 + tanh((v(IN) - v(VDDD)/2)/1m))*(1 - tanh((v(HOLD_H) - v(VDDA)/2)/1m))/4
Bramp VSS ramp I = 1p*1.8/(v(target) > v(ramp) ? delay_rise : delay_fall)*tanh((v(target) - v(ramp))/10m)
Cramp ramp VSS 1p
Rramp ramp VSS 1e12
Bout OUT VSS V = v(ramp)
Boutb OUTB VSS V = v(VDDA) - v(ramp)
Bidd VDDA VSS I = v(ramp) > v(VDDA)/2 ? idd_high : idd_low
.ends

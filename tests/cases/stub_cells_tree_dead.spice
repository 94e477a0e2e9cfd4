* Stand-in mirror tree with a follower loop gain of 0.5, so it never crosses unity,
* and outputs that carry no current; SENSE still follows IDAC.
.subckt mirror_tree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE
.param loop=5u sense_rise=0.2u sense_fall=0.25u out_rise=0.45u out_fall=0.6u ratio=0
Rbias IBIAS VSS 100k
Ren EN_H VSS 1meg

* FOLLOWER LOOP
* The root sinks loop*v(lift) and lift follows the root with a gain of 100.
Vport IDAC root 1
Rroot root VSS 1k
Croot root VSS 159.155p
Blift VSS lift I = 10m*v(root)
Rlift lift VSS 10k
Clift lift VSS 1.59155p
Bsink root VSS I = loop*v(lift)
Bgate gate VSS V = 0.7 + v(lift)
Bcasc casc VSS V = 1.1

* OUTPUTS
* copy is 1 V for 10 uA through IDAC; each output lags it with its own rise and fall times.
Fcopy VSS copy Vport 1
Rcopy copy VSS 100k
Bsense_lag VSS sense_lag I = (v(copy) - v(sense_lag))*(v(copy) > v(sense_lag) ? 1p/sense_rise : 1p/sense_fall)
Csense_lag sense_lag VSS 1p
Bout_lag VSS out_lag I = (v(copy) - v(out_lag))*(v(copy) > v(out_lag) ? 1p/out_rise : 1p/out_fall)
Cout_lag out_lag VSS 1p
Bsense VDDA SENSE I = 10u*v(sense_lag)
Bout0 IOUT0 VSS I = ratio*10u*v(out_lag)
Bout1 IOUT1 VSS I = ratio*10u*v(out_lag)
Bout2 IOUT2 VSS I = ratio*10u*v(out_lag)
Bout3 IOUT3 VSS I = ratio*10u*v(out_lag)
.ends

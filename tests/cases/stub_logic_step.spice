* Stand-in SAR for the power benches' measures: the tracking stand-in, with a code that steps
* from 83 to 82 at 45 us while UPD is low.
.subckt trim_logic CLK EN RECAL CORE_OK DEC TRACK UPD TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS
Iload VDDD VSS pwl(0 5u 30u 5u 30.01u 2u 33.8u 2u 33.81u 8u 61.2u 8u 61.21u 20u)
Vdone DONE VSS pwl(0 0 30u 0 30.01u {vddd})
Vt6 TRIM6 VSS {vddd}
Vt5 TRIM5 VSS 0
Vt4 TRIM4 VSS {vddd}
Vt3 TRIM3 VSS 0
Vt2 TRIM2 VSS 0
Vt1 TRIM1 VSS {vddd}
Vt0 TRIM0 VSS pwl(0 {vddd} 45u {vddd} 45.01u 0)
Vhalf HALF VSS {vddd}
Vrst PH_RST VSS {vddd}
Vpre PH_PRE VSS 0
Vamp PH_AMP VSS 0
Vlat PH_LAT VSS pulse(0 {vddd} 0.5u 5n 5n 0.5u 3u)
Vwup WUP VSS pulse(0 {vddd} 31u 5n 5n {3u-5n} 6u)
Vwdn WDN VSS pulse(0 {vddd} 34u 5n 5n {3u-5n} 6u)
Vwide WIDE VSS 0
.ends

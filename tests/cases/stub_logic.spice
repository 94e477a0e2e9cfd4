* Stand-in SAR for the power benches' measures: code 83 with the half unit in and DONE at 30 us, then
* a latch strobe every 3 us with WUP and WDN in turn from 31 us. VDDD current is 5 uA in the search,
* 2 uA through the first test, 8 uA through the next nine and 20 uA from 61.2 us.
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
Vt0 TRIM0 VSS {vddd}
Vhalf HALF VSS {vddd}
Vrst PH_RST VSS {vddd}
Vpre PH_PRE VSS 0
Vamp PH_AMP VSS 0
Vlat PH_LAT VSS pulse(0 {vddd} 0.5u 5n 5n 0.5u 3u)
Vwup WUP VSS pulse(0 {vddd} 31u 5n 5n {3u-5n} 6u)
Vwdn WDN VSS pulse(0 {vddd} 34u 5n 5n {3u-5n} 6u)
Vwide WIDE VSS 0
.ends

* Stand-in SAR for the power benches' measures: 5 uA from VDDD, code 83, DONE never rises and no test runs.
.subckt trim_logic CLK EN RECAL CORE_OK DEC TRACK UPD TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS
Iload VDDD VSS 5u
Vdone DONE VSS 0
Vt6 TRIM6 VSS {vddd}
Vt5 TRIM5 VSS 0
Vt4 TRIM4 VSS {vddd}
Vt3 TRIM3 VSS 0
Vt2 TRIM2 VSS 0
Vt1 TRIM1 VSS {vddd}
Vt0 TRIM0 VSS {vddd}
Vhalf HALF VSS 0
Vrst PH_RST VSS {vddd}
Vpre PH_PRE VSS 0
Vamp PH_AMP VSS 0
Vlat PH_LAT VSS 0
Vwup WUP VSS 0
Vwdn WDN VSS 0
Vwide WIDE VSS 0
.ends

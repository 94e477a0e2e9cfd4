.subckt trim_logic CLK EN RECAL CORE_OK DEC TRACK UPD TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS
Xsar CLK CORE_OK DEC DONE EN HALF PH_AMP PH_LAT PH_PRE PH_RST RECAL TRACK
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 UPD WDN WIDE WUP VDDD VSS sar
.ends

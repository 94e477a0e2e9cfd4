.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

.subckt trim_logic CLK EN RECAL CORE_OK DEC TRACK UPD TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS
Xsar CLK EN RECAL CORE_OK DEC TRACK UPD TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS sar_cosim
.ends

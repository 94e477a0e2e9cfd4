* The deck that includes this file gives the model trim_search, the SAR
* compiled for d_cosim, because only a deck knows the project's folder.

.subckt sar_cosim CLK EN RECAL CORE_OK DEC TRACK UPD TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS

* INPUT BRIDGES
Ain [CLK EN RECAL CORE_OK DEC TRACK UPD] [d_clk d_en d_recal d_ok d_dec d_track d_upd] sample_in
.model sample_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* LOGIC
Asar [d_clk d_en d_recal d_ok d_dec d_track d_upd]
+ [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done d_rst d_pre d_amp d_lat d_wup d_wdn d_wide] trim_search

* OUTPUT BRIDGES
Aout [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done d_rst d_pre d_amp d_lat d_wup d_wdn d_wide]
+ [a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_half a_done a_rst a_pre a_amp a_lat a_wup a_wdn a_wide] drive_out
.model drive_out dac_bridge out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n

* OUTPUT BUFFERS
Xbuffers a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_half a_done a_rst a_pre a_amp a_lat a_wup a_wdn a_wide
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS sar_buffers
.ends

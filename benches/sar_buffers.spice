.subckt sar_buffers a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0 a_half a_done a_rst a_pre a_amp a_lat a_wup a_wdn a_wide
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF DONE PH_RST PH_PRE PH_AMP PH_LAT WUP WDN WIDE VDDD VSS
Xb_t6 TRIM6 a_t6 VDDD VSS sg13g2_buf_2
Xb_t5 TRIM5 a_t5 VDDD VSS sg13g2_buf_2
Xb_t4 TRIM4 a_t4 VDDD VSS sg13g2_buf_2
Xb_t3 TRIM3 a_t3 VDDD VSS sg13g2_buf_2
Xb_t2 TRIM2 a_t2 VDDD VSS sg13g2_buf_2
Xb_t1 TRIM1 a_t1 VDDD VSS sg13g2_buf_2
Xb_t0 TRIM0 a_t0 VDDD VSS sg13g2_buf_2
Xb_half HALF a_half VDDD VSS sg13g2_buf_2
Xb_done DONE a_done VDDD VSS sg13g2_buf_2
Xb_rst PH_RST a_rst VDDD VSS sg13g2_buf_2
Xb_pre PH_PRE a_pre VDDD VSS sg13g2_buf_2
Xb_amp PH_AMP a_amp VDDD VSS sg13g2_buf_2
Xb_lat PH_LAT a_lat VDDD VSS sg13g2_buf_2
Xb_wup WUP a_wup VDDD VSS sg13g2_buf_2
Xb_wdn WDN a_wdn VDDD VSS sg13g2_buf_2
Xb_wide WIDE a_wide VDDD VSS sg13g2_buf_2
.ends

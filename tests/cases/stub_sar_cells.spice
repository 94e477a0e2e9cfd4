* Stand-in for the SAR as kit cells: the same logic through d_cosim, with
* ideal bridges, so bench tests need no synthesis.
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]
.subckt sar_cells clk en recal core_ok dec trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat VDD VSS
Ain [clk en recal core_ok dec] [d_clk d_en d_recal d_ok d_dec] sample_in
.model sample_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
Asar [d_clk d_en d_recal d_ok d_dec]
+ [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done d_rst d_pre d_amp d_lat] trim_search
Aout [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done d_rst d_pre d_amp d_lat]
+ [trim6 trim5 trim4 trim3 trim2 trim1 trim0 half done ph_rst ph_pre ph_amp ph_lat] drive_out
.model drive_out dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n
.ends

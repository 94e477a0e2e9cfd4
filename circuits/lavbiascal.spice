.subckt lavbiascal VDDA VDDD VSS EN VREF SENSE IOUT0 IOUT1 IOUT2 IOUT3
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF PH_RST PH_PRE PH_AMP PH_LAT DEC CORE_OK
+ WUP WDN WIDE

* BIAS
Xcore VDDA VSS EN_H ENB_H VBP VBPC IBIAS ICORE VCLAMP core
Xmonitor VDDA VDDD VSS ICORE CORE_OK HOLD_H supply_monitor

* LEVEL SHIFTERS
Xshift_en VDDD VDDA VSS HOLD_H EN EN_H ENB_H level_shifter
Xshift6 VDDD VDDA VSS HOLD_H TRIM6 T_H6 TB_H6 level_shifter
Xshift5 VDDD VDDA VSS HOLD_H TRIM5 T_H5 TB_H5 level_shifter
Xshift4 VDDD VDDA VSS HOLD_H TRIM4 T_H4 TB_H4 level_shifter
Xshift3 VDDD VDDA VSS HOLD_H TRIM3 T_H3 TB_H3 level_shifter
Xshift2 VDDD VDDA VSS HOLD_H TRIM2 T_H2 TB_H2 level_shifter
Xshift1 VDDD VDDA VSS HOLD_H TRIM1 T_H1 TB_H1 level_shifter
Xshift0 VDDD VDDA VSS HOLD_H TRIM0 T_H0 TB_H0 level_shifter
Xshift_half VDDD VDDA VSS HOLD_H HALF HALF_H HALFB_H level_shifter
Xshift_wup VDDD VDDA VSS HOLD_H WUP WUP_H WUPB_H level_shifter
Xshift_wdn VDDD VDDA VSS HOLD_H WDN WDN_H WDNB_H level_shifter
Xshift_wide VDDD VDDA VSS HOLD_H WIDE WIDE_H WIDEB_H level_shifter

* TRIM AND OUTPUTS
Xdac VDDA VSS VBP VBPC T_H6 T_H5 T_H4 T_H3 T_H2 T_H1 T_H0
+ TB_H6 TB_H5 TB_H4 TB_H3 TB_H2 TB_H1 TB_H0 HALF_H HALFB_H IDAC trim_dac
Xtree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE mirror_tree

* TRACKING WINDOW
Xwindow VDDA VSS VBP VBPC WUP_H WUPB_H WDN_H WDNB_H WIDE_H WIDEB_H SENSE sense_window

* COMPARATOR
Xcomparator VDDD VSS VCLAMP SENSE VREF PH_RST PH_PRE PH_AMP PH_LAT DEC comparator

* WIRE LOADS
Cw_idac IDAC VSS 50f
Cw_vbp VBP VSS 100f
Cw_vbpc VBPC VSS 100f
Cw_vclamp VCLAMP VSS 30f
Cw_sense SENSE VSS 30f
.ends

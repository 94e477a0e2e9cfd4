* Stand-in trim DAC that ignores its code: 7.52 uA into IDAC whatever the word.
.subckt trim_dac VDDA VSS VBP VBPC T_H6 T_H5 T_H4 T_H3 T_H2 T_H1 T_H0 TB_H6 TB_H5 TB_H4 TB_H3 TB_H2 TB_H1 TB_H0
+ HALF_H HALFB_H IDAC
Bdac VDDA IDAC I = 7.52u
.ends

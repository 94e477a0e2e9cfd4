* Stand-in trim DAC: 80 nA a unit into IDAC for 94 fixed units, the code and half a unit.
.subckt trim_dac VDDA VSS VBP VBPC T_H6 T_H5 T_H4 T_H3 T_H2 T_H1 T_H0 TB_H6 TB_H5 TB_H4 TB_H3 TB_H2 TB_H1 TB_H0
+ HALF_H HALFB_H IDAC
.param unit=80n fixed=94
Bcode code VSS V = 64*(v(T_H6) > v(VDDA)/2) + 32*(v(T_H5) > v(VDDA)/2) + 16*(v(T_H4) > v(VDDA)/2)
+ + 8*(v(T_H3) > v(VDDA)/2) + 4*(v(T_H2) > v(VDDA)/2) + 2*(v(T_H1) > v(VDDA)/2) + (v(T_H0) > v(VDDA)/2)
+ + 0.5*(v(HALF_H) > v(VDDA)/2)
Bdac VDDA IDAC I = unit*(fixed + v(code))
.ends

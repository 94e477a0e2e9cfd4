.subckt trim_dac VDDA VSS VBP VBPC T_H6 T_H5 T_H4 T_H3 T_H2 T_H1 T_H0 TB_H6 TB_H5 TB_H4 TB_H3 TB_H2 TB_H1 TB_H0 HALF_H HALFB_H IDAC

* Every weight is one instance of the core's unit (1u/10u mirror, 2u/2u cascode), so m sets both
* its current and its mismatch. Switches steer into IDAC or DUMP, and the dump switch holds the
* cascode drain near its IDAC level, so the core's load never changes.

* FIXED UNITS
XFM sf VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=85           ; N_F centres the slow and fast codes
XFC cf VBPC sf VDDA sg13_hv_pmos w=2u l=2u ng=1 m=85
XFS IDAC VSS cf VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=85          ; always on, matches the switched legs

* BIT 6
XM6 s6 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=64
XC6 c6 VBPC s6 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=64
XO6 IDAC TB_H6 c6 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=64
XD6 DUMP T_H6 c6 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=64

* BIT 5
XM5 s5 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=32
XC5 c5 VBPC s5 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=32
XO5 IDAC TB_H5 c5 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=32
XD5 DUMP T_H5 c5 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=32

* BIT 4
XM4 s4 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=16
XC4 c4 VBPC s4 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=16
XO4 IDAC TB_H4 c4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=16
XD4 DUMP T_H4 c4 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=16

* BIT 3
XM3 s3 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=8
XC3 c3 VBPC s3 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=8
XO3 IDAC TB_H3 c3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=8
XD3 DUMP T_H3 c3 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=8

* BIT 2
XM2 s2 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=4
XC2 c2 VBPC s2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=4
XO2 IDAC TB_H2 c2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=4
XD2 DUMP T_H2 c2 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=4

* BIT 1
XM1 s1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=2
XC1 c1 VBPC s1 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=2
XO1 IDAC TB_H1 c1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=2
XD1 DUMP T_H1 c1 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=2

* BIT 0
XM0 s0 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XC0 c0 VBPC s0 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XO0 IDAC TB_H0 c0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XD0 DUMP T_H0 c0 VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* HALF UNIT
XMH sh VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1            ; two unit mirrors in series give half a unit
XMH2 sh2 VBP sh VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XCH ch VBPC sh2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XOH IDAC HALFB_H ch VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XDH DUMP HALF_H ch VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* DUMP
* The diode holds DUMP near the IDAC level so a leg keeps its drain voltage when it is steered.
XDD DUMP DUMP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends trim_dac

.subckt core VDDA VSS EN_H ENB_H VBP VBPC IBIAS ICORE VCLAMP

* PMOS MIRROR, 12 DAC UNITS A BRANCH
XMP1 s1 pgate VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=12       ; DAC unit geometry, so the unit is I/12
XMC1 n1 VBPC s1 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=12           ; cascode, low Vds,sat
XMP2 s2 pgate VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=12
XMC2 pgate VBPC s2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=12        ; low-voltage cascode diode

* WEAK-INVERSION PAIR, K = 8
XMN1 n1 n1 VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=2             ; W/L 10 a unit, weak inversion at 0.9 uA
XMN2 d2 n1 sr VSS sg13_hv_nmos w=10u l=2u ng=2 m=16
XMNC2 pgate VNC d2 VSS sg13_hv_nmos w=10u l=1u ng=2 m=2         ; shields MN2 from pgate, which follows VDDA

* DEGENERATION
* The triode device raises R with temperature (mobility) to flatten the PTAT slope of the rppd core.
XRC sr rt VSS rppd w=1u l=20u b=9 m=1                           ; about 55 kOhm
XMT rt VNC VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1             ; gate at two VGS, so VG-VT tracks VT

* DAC GATE BUS
* The DAC's 214 gate units get their own diode at four times the core current. On the core's
* diode they made a 2 us pole that was still settling at the first decision after start-up.
XND dn n1 VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=8              ; 4 x MN1
XNDC VBP VNC dn VSS sg13_hv_nmos w=10u l=1u ng=2 m=8            ; holds dn against VDDA
XPD sd VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=48          ; 48 units at 4 x I, so the unit is I/12
XPDC VBP VBPC sd VDDA sg13_hv_pmos w=2u l=2u ng=1 m=48

* CASCODE BIAS
XMB VBPC VBPC VDDA VDDA sg13_hv_pmos w=1u l=20u ng=1 m=1         ; long, so the mirrors keep Vds well above Vds,sat
XNB VBPC n1 VSS VSS sg13_hv_nmos w=10u l=2u ng=2 m=1             ; I/2

* CLAMP AND NMOS CASCODE BIAS
XPL1 sl pgate VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=8
XPL2 VCLAMP VBPC sl VDDA sg13_hv_pmos w=2u l=2u ng=1 m=8
XRL VCLAMP VNC VSS rppd w=0.5u l=60u b=19 m=1                    ; about 630 kOhm, PTAT part of VCLAMP
XDL2 VNC VNC dl VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XDL1 dl dl VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XCL VCLAMP VSS cap_cmim w=20u l=20u m=1                          ; holds VCLAMP against comparator kickback

* OUTPUT COPIES
XPB1 sb pgate VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=15          ; about 1 uA at typ
XPB2 IBIAS VBPC sb VDDA sg13_hv_pmos w=2u l=2u ng=1 m=15
XPI1 si pgate VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=6
XPI2 ICORE VBPC si VDDA sg13_hv_pmos w=2u l=2u ng=1 m=6

* START-UP
* Injection holds until VNC is up, because a core with VNC low has no loop gain (MT and MNC2 off)
* and would stay in its zero-current state. The long pull-up stays below 0.2 uA.
XSU x ENB_H VDDA VDDA sg13_hv_pmos w=0.3u l=160u ng=1 m=1
XSD x VNC VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1               ; releases only once the clamp branch is up
XSI pgate x n1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1                 ; off once x falls below n1

* ENABLE
XEP1 pgate EN_H VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XEP3 VBP EN_H VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XEP2 VBPC EN_H VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XEN1 n1 ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XEN2 VCLAMP ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XEN3 x ENB_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* WIRE LOADS
Cw1 VBP VSS 20f    ; wire estimate, runs to the DAC array
Cw10 pgate VSS 5f  ; wire estimate
Cw11 dn VSS 2f     ; wire estimate
Cw12 sd VSS 2f     ; wire estimate
Cw2 VBPC VSS 20f   ; wire estimate, runs to the DAC array
Cw3 n1 VSS 3f      ; wire estimate
Cw4 VNC VSS 3f     ; wire estimate
Cw5 x VSS 2f       ; wire estimate
Cw6 d2 VSS 2f      ; wire estimate
Cw7 sr VSS 2f      ; wire estimate
Cw8 EN_H VSS 5f    ; wire estimate
Cw9 ENB_H VSS 5f   ; wire estimate
.ends core

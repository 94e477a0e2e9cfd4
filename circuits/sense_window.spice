.subckt sense_window VDDA VSS VBP VBPC WUP_H WUPB_H WDN_H WDNB_H WIDE_H WIDEB_H SENSE

* A stack of S of the DAC's unit mirrors under its unit cascode carries 1/S of a unit, so
* every fraction follows the unit over corners and temperature. Each leg is steered between
* its target and the dump, never switched off, so VBP and VBPC carry a constant load.

* UP WINDOW, 1/2 + 1/8
XUH1 uh1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1           ; two unit mirrors in series, 1/2
XUH2 uh2 VBP uh1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUHC up VBPC uh2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1             ; DAC unit cascode
XUE1 ue1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1           ; eight unit mirrors in series, 1/8
XUE2 ue2 VBP ue1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUE3 ue3 VBP ue2 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUE4 ue4 VBP ue3 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUE5 ue5 VBP ue4 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUE6 ue6 VBP ue5 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUE7 ue7 VBP ue6 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUE8 ue8 VBP ue7 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUEC up VBPC ue8 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XUS SENSE WUPB_H up VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1        ; the DAC's switch
XUD dump WUP_H up VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* WIDE UP, 1/4 + 1/8
XUQ1 uq1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1           ; four unit mirrors in series, 1/4
XUQ2 uq2 VBP uq1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUQ3 uq3 VBP uq2 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUQ4 uq4 VBP uq3 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUQC upwide VBPC uq4 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XUW1 uw1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1           ; 1/8
XUW2 uw2 VBP uw1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUW3 uw3 VBP uw2 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUW4 uw4 VBP uw3 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUW5 uw5 VBP uw4 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUW6 uw6 VBP uw5 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUW7 uw7 VBP uw6 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUW8 uw8 VBP uw7 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XUWC upwide VBPC uw8 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
* Two series switches reach SENSE only with WUP and WIDE both high, and either one low
* opens a dump path, so the leg never floats.
XUWS1 upwide_mid WUPB_H upwide VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XUWS2 SENSE WIDEB_H upwide_mid VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XUWD1 dump WUP_H upwide VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XUWD2 dump WIDE_H upwide VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* DUMP
* Every leg that is not on SENSE runs into one diode near the SENSE level, so a steered
* node moves by tens of millivolts. Two units of its own keep the diode biased when the
* sinks dump the whole down window and the up window is on.
XKM dk VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=2            ; two units, more than the whole down window
XKC dump VBPC dk VDDA sg13_hv_pmos w=2u l=2u ng=1 m=2
XDD dump dump VSS VSS sg13_hv_nmos w=1u l=10u ng=1 m=1            ; 0.56 to 0.87 V over corners and states, near SENSE

* DOWN WINDOW, 1/2 + 1/8 INTO AN NMOS MIRROR
XDH1 dh1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDH2 dh2 VBP dh1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDHC down_gate VBPC dh2 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XDE1 de1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDE2 de2 VBP de1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDE3 de3 VBP de2 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDE4 de4 VBP de3 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDE5 de5 VBP de4 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDE6 de6 VBP de5 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDE7 de7 VBP de6 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDE8 de8 VBP de7 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDEC down_gate VBPC de8 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
* The mirror stays on and only its output is steered, so its gate never has to recharge.
XNDI dni down_gate VSS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1       ; pair sigma about 2.8% at ss and -40 C, gate pole 0.23 us
XNDIC down_gate ncasc dni VSS sg13_hv_nmos w=2u l=2u ng=1 m=1      ; wide-swing cascode, input and output at equal Vds
XNDO dno down_gate VSS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1
XNDOC down ncasc dno VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XNS SENSE WDN_H down VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1         ; passes 0.6 V with its gate at VDDA
XND dump WDNB_H down VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* WIDE DOWN, 1/4 + 1/8 INTO AN NMOS MIRROR
XDQ1 dq1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDQ2 dq2 VBP dq1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDQ3 dq3 VBP dq2 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDQ4 dq4 VBP dq3 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDQC downwide_gate VBPC dq4 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XDW1 dw1 VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDW2 dw2 VBP dw1 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDW3 dw3 VBP dw2 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDW4 dw4 VBP dw3 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDW5 dw5 VBP dw4 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDW6 dw6 VBP dw5 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDW7 dw7 VBP dw6 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDW8 dw8 VBP dw7 VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1
XDWC downwide_gate VBPC dw8 VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XNWI dwi downwide_gate VSS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1    ; as XNDI, gate pole 0.31 us
XNWIC downwide_gate ncasc dwi VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XNWO dwo downwide_gate VSS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1
XNWOC downwide ncasc dwo VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XNWS1 downwide_mid WDN_H downwide VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XNWS2 SENSE WIDE_H downwide_mid VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XNWD1 dump WDNB_H downwide VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XNWD2 dump WIDEB_H downwide VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* SINK CASCODE BIAS
XBM bm VBP VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=1             ; one unit
XBC ncasc VBPC bm VDDA sg13_hv_pmos w=2u l=2u ng=1 m=1
XBN ncasc ncasc VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 m=1          ; narrow and long, leaves the sink mirrors 0.3 to 0.4 V

* WIRE LOADS
Cw_up up VSS 3f                  ; wire estimate
Cw_upwide upwide VSS 3f          ; wire estimate
Cw_dump dump VSS 3f              ; wire estimate
Cw_down_gate down_gate VSS 3f    ; wire estimate
Cw_downwide_gate downwide_gate VSS 3f  ; wire estimate
Cw_down down VSS 3f              ; wire estimate
Cw_downwide downwide VSS 3f      ; wire estimate
Cw_ncasc ncasc VSS 3f            ; wire estimate
.ends sense_window

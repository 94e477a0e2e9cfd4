.subckt mirror_tree VDDA VSS IDAC IBIAS EN_H IOUT0 IOUT1 IOUT2 IOUT3 SENSE

* ROOT
* The root is half the legs' area and its width is set for 1:1 against the longer legs.
* A root as long as the legs adds channel delay inside the follower loop and costs 15 to 20 degrees of phase.
XMR ROOT GATE VSS VSS sg13_hv_nmos w=22.9u l=11.25u ng=1 m=1
XMRC IDAC CASC ROOT VSS sg13_hv_nmos w=40u l=2u ng=1 m=1           ; wide, so its Vds,sat stays near 0.1 V

* OUTPUT LEGS
XMO0 LEG0 GATE VSS VSS sg13_hv_nmos w=45u l=22.5u ng=1 m=1         ; 1000 um2, pair sigma 0.2% at ss and -40 C
XMOC0 IOUT0 CASC LEG0 VSS sg13_hv_nmos w=40u l=2u ng=1 m=1
XMO1 LEG1 GATE VSS VSS sg13_hv_nmos w=45u l=22.5u ng=1 m=1
XMOC1 IOUT1 CASC LEG1 VSS sg13_hv_nmos w=40u l=2u ng=1 m=1
XMO2 LEG2 GATE VSS VSS sg13_hv_nmos w=45u l=22.5u ng=1 m=1
XMOC2 IOUT2 CASC LEG2 VSS sg13_hv_nmos w=40u l=2u ng=1 m=1
XMO3 LEG3 GATE VSS VSS sg13_hv_nmos w=45u l=22.5u ng=1 m=1
XMOC3 IOUT3 CASC LEG3 VSS sg13_hv_nmos w=40u l=2u ng=1 m=1

* SENSE LEG AND PMOS MIRROR
XMS SLEG GATE VSS VSS sg13_hv_nmos w=45u l=22.5u ng=1 m=1
XMSC SCASC CASC SLEG VSS sg13_hv_nmos w=40u l=2u ng=1 m=1
XMP1 SGATE SGATE VDDA VDDA sg13_hv_pmos w=40u l=12.5u ng=1 m=1     ; 500 um2 at gm/Id 4.5, pair sigma 0.13%
XMPC1 SCASC SCASC SGATE SGATE sg13_hv_pmos w=20u l=1u ng=1 m=1
XMP2 SOUT SGATE VDDA VDDA sg13_hv_pmos w=40u l=12.5u ng=1 m=1
XMPC2 SENSE SCASC SOUT SOUT sg13_hv_pmos w=20u l=1u ng=1 m=1

* CASCODE BIAS LEG
* The bias leg has no cascode of its own, so the tree cannot rest with CASC at VSS.
XMB BGATE GATE VSS VSS sg13_hv_nmos w=4.5u l=22.5u ng=1 m=1        ; a tenth of a leg, 1 uA
XMBP1 BGATE BGATE VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
XMBP2 CASC BGATE VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 m=1
XMBN CASC CASC VSS VSS sg13_hv_nmos w=1.2u l=20u ng=1 m=1          ; leaves about 0.4 V on the mirrors

* GATE BUS FOLLOWER
* The PMOS follower lifts IDAC by one Vsg before the NMOS follower drops it again,
* which keeps IDAC near the gate bus voltage and the DAC in saturation.
XMPF VSS IDAC LIFT LIFT sg13_hv_pmos w=10u l=1u ng=1 m=1
XMNF VDDA LIFT GATE VSS sg13_hv_nmos w=40u l=1u ng=1 m=1           ; weak inversion for the most gm per uA
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1
XMFS GATE IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=5            ; 5 x IBIAS, the gate bus slews down on 4 x at ss and 125 C
* The long PMOS biases the PMOS follower and also lifts the gate bus out of zero at start-up.
* Its current follows VDDA, which moves only the IDAC voltage.
XMLB LIFT ENB VDDA VDDA sg13_hv_pmos w=0.4u l=40u ng=1 m=1            ; about 1 uA at 3.3 V

* LOOP COMPENSATION
* The zero sits near the follower pole and below the loop's crossover. The series cap is kept small
* so that the pole-zero doublet it leaves in the step response settles within about 0.2 us.
XRZ IDAC COMP VSS rppd w=1u l=12u b=9 m=1                           ; about 34 kOhm
XCZ COMP VSS cap_cmim w=50u l=50u m=1                                ; 3.8 pF

* ENABLE
XMIP ENB EN_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMIN ENB EN_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMEG GATE ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMEC CASC ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMEL LIFT ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMES SGATE EN_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMEB BGATE EN_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* WIRE LOADS
Cw_gate GATE VSS 100f                                               ; wire estimate
Cw_casc CASC VSS 50f                                                ; wire estimate
Cw_sgate SGATE VSS 20f                                              ; wire estimate
.ends mirror_tree

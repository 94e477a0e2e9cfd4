.subckt supply_monitor VDDA VDDD VSS ICORE CORE_OK HOLD_H

* CORE CURRENT MIRRORS
XMI ICORE ICORE VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XNP pg ICORE VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1              ; I/2
XPD pg pg VDDA VDDA sg13_hv_pmos w=1u l=10u ng=1 m=4              ; I/8 a unit

* CORE RUNNING
* The weak pull-up is the only current here that does not come from the core, so dcore
* falls only once the core current is a fair part of its nominal value.
XKU dcore VSS VDDA VDDA sg13_hv_pmos w=0.3u l=160u ng=1 m=1
XKD dcore ICORE VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1            ; trips near 0.2 uA against the pull-up

* HEADROOM REPLICA
* Both diodes sit near their zero-temperature-coefficient current density, so the stack's
* trip voltage stays near 2.47 V at every corner. The stack trips when it carries half the sink.
XRP ra ra VDDA VDDA sg13_hv_pmos w=1u l=20u ng=1 m=1
XRN ra ra rb VSS sg13_hv_nmos w=1u l=55u ng=1 m=1
XRS rb ICORE VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XBU dhead ra VDDA VDDA sg13_hv_pmos w=1u l=20u ng=1 m=1
XBD dhead ICORE VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1           ; half the sink
XBH bh ICORE VSS VSS sg13_hv_nmos w=1u l=16u ng=1 m=1           ; hysteresis, about 6% more sink until OK
XBW dhead okb bh VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XBI1 lowhead dhead VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
XBI2 lowhead dhead VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* VDDD ABOVE THE SHIFTERS' MINIMUM
* Same long-channel density as the replica's NMOS diode, so the trip holds near 1.0 V.
XVD dvddd VDDD VSS VSS sg13_hv_nmos w=1u l=70u ng=1 m=1
XVU dvddd pg VDDA VDDA sg13_hv_pmos w=1.1u l=10u ng=1 m=1          ; I/7, near the NMOS zero-TC density
XVH vh pg VDDA VDDA sg13_hv_pmos w=1u l=25u ng=1 m=1            ; hysteresis, a third more pull-up until OK
XVW dvddd ok vh VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* VDDD PRESENT
XHU dhold VSS VDDA VDDA sg13_hv_pmos w=0.3u l=160u ng=1 m=1
XHD dhold VDDD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XHI1 holdb dhold VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XHI2 holdb dhold VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XHO1 HOLD_H holdb VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XHO2 HOLD_H holdb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1

* ALL THREE GOOD
* Long gates keep the crowbar current low while the detector nodes pass mid-rail on a slow ramp.
XNO1 o1 dcore VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
XNO2 o2 lowhead o1 VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
XNO3 good dvddd o2 VDDA sg13_hv_pmos w=1u l=2u ng=1 m=1
XNO4 good dcore VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XNO5 good lowhead VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XNO6 good dvddd VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1

* SCHMITT TRIGGER AND BUFFER
XST1 sp good VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XST2 okb good sp VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XST3 sp okb VSS VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XST4 sn good VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XST5 okb good sn VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XST6 sn okb VDDA VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XOI3 ok okb VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 m=1
XOI4 ok okb VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1

* VDDD OUTPUT STAGE
* The pull-down on VDDD keeps CORE_OK low when VDDA is absent and both gates above float at 0 V.
XOP VDDD ok okd VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XON okd okb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XOW okd VDDD VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XL1P okdb okd VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL1N okdb okd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XL2P CORE_OK okdb VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XL2N CORE_OK okdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* WIRE LOADS
Cw1 dcore VSS 5f    ; wire estimate
Cw2 dhead VSS 5f    ; wire estimate
Cw3 lowhead VSS 5f  ; wire estimate
Cw4 dvddd VSS 5f    ; wire estimate
Cw5 good VSS 5f     ; wire estimate
Cw6 okb VSS 5f      ; wire estimate
Cw7 ok VSS 5f       ; wire estimate
Cw8 okd VSS 5f      ; wire estimate
Cw9 dhold VSS 5f    ; wire estimate
Cw10 holdb VSS 5f   ; wire estimate
Cw11 HOLD_H VSS 20f ; wire estimate, routed to nine shifters
Cw12 sp VSS 5f      ; wire estimate
Cw13 sn VSS 5f      ; wire estimate
Cw14 bh VSS 5f      ; wire estimate
Cw15 vh VSS 5f      ; wire estimate
Cw16 o1 VSS 1f      ; wire estimate
Cw17 o2 VSS 1f      ; wire estimate
Cw18 rb VSS 5f      ; wire estimate
Cw19 ra VSS 5f      ; wire estimate
.ends supply_monitor

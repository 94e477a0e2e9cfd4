.subckt level_shifter VDDD VDDA VSS HOLD_H IN OUT OUTB

* INPUT COMPLEMENT
XIP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1             ; twice XIN for a mid-rail threshold; drives one gate
XIN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1              ; minimum length, fast enough for the 1 us clock

* HOLD COMPLEMENT
XHP HOLDB HOLD_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1           ; thick oxide on VDDA, near minimum length, drives XNH only
XHN HOLDB HOLD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1            ; half of XHP for a mid-rail threshold

* PULL-DOWNS
* The thick-oxide NMOS sees only VDDD on its gate, 1.08 V against a threshold near 0.8 V
* at ss and -40 C, so it is made wide enough to overpower the long latch PMOS.
XNS LATCHB IN STACK VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XNH STACK HOLDB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1           ; as wide as XNS; conducts only while HOLD_H is low, so HOLD_H high cuts the set path
XNR LATCH INB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1             ; the width of XNS, to overpower the long latch PMOS on the reset side too
XNF LATCH HOLD_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1            ; forces the input-low state; its gate sees VDDA, so 1 um overpowers XPR

* LATCH
XPS LATCHB LATCH VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 m=1           ; narrow and long, weak against the 1.08 V-driven pull-downs
XPR LATCH LATCHB VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 m=1           ; the same as XPS, for a symmetric latch

* OUTPUT BUFFERS
XOP OUT LATCHB VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1             ; twice XON for a mid-rail threshold; drives DAC switch gates or the core enable
XON OUT LATCHB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1               ; isolates the latch from the output load
XBP OUTB LATCH VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1             ; the same as XOP, for the complementary switch gate
XBN OUTB LATCH VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1               ; the same as XON
.ends level_shifter

.subckt level_shifter VDDD VDDA VSS HOLD_H IN OUT OUTB

* INPUT COMPLEMENT
XIP INB IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIN INB IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* HOLD COMPLEMENT
XHP HOLDB HOLD_H VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XHN HOLDB HOLD_H VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1

* PULL-DOWNS
* The thick-oxide NMOS sees only VDDD on its gate, 1.08 V against a threshold near 0.8 V
* at ss and -40 C, so it is made wide enough to overpower the long latch PMOS.
XNS LATCHB IN STACK VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XNH STACK HOLDB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1           ; opens the set path while HOLD_H is high
XNR LATCH INB VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=1
XNF LATCH HOLD_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1            ; forces the input-low state

* LATCH
XPS LATCHB LATCH VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XPR LATCH LATCHB VDDA VDDA sg13_hv_pmos w=0.5u l=2u ng=1 m=1

* OUTPUT BUFFERS
XOP OUT LATCHB VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XON OUT LATCHB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XBP OUTB LATCH VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XBN OUTB LATCH VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
.ends level_shifter

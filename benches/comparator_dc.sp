comparator threshold sum and input clamp

* SOURCES
VDD vddd 0 {vddd}
IN vddd gate_n 100n
IP gate_p 0 300n
VCL vclamp 0 1.9
VP sense 0 {vdd}
VN vref 0 0.6
VRST ph_rst 0 {vddd}
VPRE ph_pre 0 0
VAMP ph_amp 0 0
VLAT ph_lat 0 0

* DUT
* Copies of XMn1 and XMp1, diode-connected, each at 100 nA times W/L.
XMn gate_n gate_n 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
XMp gate_p gate_p vddd vddd sg13_lv_pmos w=3u l=1u ng=1 m=1

* Parked comparator with SENSE pulled to VDDA, as with the sense resistor open.
Xdut vddd 0 vclamp sense vref ph_rst ph_pre ph_amp ph_lat dec comparator
CDEC dec 0 5f
.nodeset v(xdut.q)=0 v(xdut.qb)=1

* ANALYSIS
.control
op
let vtsum = v(gate_n) + v(vddd) - v(gate_p)
let vtn = v(gate_n)
let vtp = v(vddd) - v(gate_p)
let clamp = v(xdut.inp_i)
echo "vtsum_v = $&vtsum"
echo "vtn_v = $&vtn"
echo "vtp_v = $&vtp"
echo "clamp_v = $&clamp"
.endc

.end

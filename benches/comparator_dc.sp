comparator threshold sum and input clamp

* CORE
* EN_H and ENB_H come through the level shifter's output resistance. VBP and VBPC load the
* DAC's 213 unit gates, whose drains go to the tree's input diode.
Ren vdda en_h 10k
Renb enb_h 0 10k
Xcore vdda 0 en_h enb_h vbp vbpc ibias icore vclamp core
XLD sd vbp vdda vdda sg13_hv_pmos w=1u l=10u ng=1 m=213
XLDC idac vbpc sd vdda sg13_hv_pmos w=2u l=2u ng=1 m=213
XLR idac idac 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XLB ibias ibias 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1
XLI icore icore 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Cw_vbp vbp 0 100f
Cw_vbpc vbpc 0 100f
Cw_vclamp vclamp 0 30f

* SOURCES
VDDA vdda 0 {vdd}
VDD vddd 0 {vddd}
IN vddd gate_n 100n
IP gate_p 0 300n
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
* Gmin and source stepping fail here, and the inner input node then settles in ngspice's
* transient operating point. At -40 C it is discharged by sub-pA leakage over about 1 ms,
* so that transient runs 10 ms instead of the default 10 us.
optran 1 1 1 10u 10m 0
op
let vtsum = v(gate_n) + v(vddd) - v(gate_p)
let vtn = v(gate_n)
let vtp = v(vddd) - v(gate_p)
let clamp = v(xdut.inp_i)
let vclamp = v(vclamp)
echo "vtsum_v = $&vtsum"
echo "vtn_v = $&vtn"
echo "vtp_v = $&vtp"
echo "clamp_v = $&clamp"
echo "vclamp_v = $&vclamp"
.endc

.end

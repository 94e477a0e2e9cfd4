lavbiascal model fit: comparator noise held in amplify

* SUPPLIES
VDDA vdda 0 {vdd}
VDD vddd 0 {vddd}

* CORE
* The core sets VCLAMP, loaded by the DAC's unit gates and the tree's input diode.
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

* PHASES
* Held in amplify: reset, precharge and latch low.
VRST ph_rst 0 0
VPRE ph_pre 0 0
VAMP ph_amp 0 {vddd}
VLAT ph_lat 0 0

* INPUTS
VP sense_src 0 0.6 ac 1
RP sense_src inp 60k
CP inp 0 5p
VN vref_src 0 0.6
RN vref_src inn 1k
CN inn 0 1p

* DUT
Xdut vddd 0 vclamp inp inn ph_rst ph_pre ph_amp ph_lat dec comparator
CDEC dec 0 5f

* ANALYSIS
* The preamplifier has no static operating point, so this is an estimate: the differential
* output noise of the held amplify state, integrated from 1 Hz, where the floating nodes' kT/C
* is all in, to 10 GHz. The bench refers it to the input by the gain of the offset runs.
* A negative or undefined total means a switch model with negative thermal noise, and gives
* no figure.
.control
noise v(xdut.out2, xdut.out1) vp dec 10 1 10g
setplot noise2
let total = onoise_total
echo "comparator_noise $&total"
.endc

.end

comparator parked after two decisions

* PARAMETERS
.param step=0.5m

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
VP sense_src 0 PWL(0 {0.6+step} 3u {0.6+step} 3.01u {0.6-step} 6u {0.6-step} 6.01u 0.6)
RP sense_src inp 60k
CP inp 0 5p
VN vref_src 0 0.6
RN vref_src inn 1k
CN inn 0 1p

* Two decisions from 0 and 3 us, then parked from 6 us. Each falling edge ends 3 ns after
* the next phase has risen, as the logic may overlap its phases.
VRST rst_s 0 PWL(0 {vddd} 1.003u {vddd} 1.006u 0 3u 0 3.003u {vddd} 4.003u {vddd} 4.006u 0 6u 0 6.003u {vddd})
VPRE pre_s 0 PWL(0 0 1u 0 1.003u {vddd} 2.003u {vddd} 2.006u 0 4u 0 4.003u {vddd} 5.003u {vddd} 5.006u 0)
VAMP amp_s 0 PWL(0 0 2u 0 2.003u {vddd} 2.503u {vddd} 2.506u 0 5u 0 5.003u {vddd} 5.503u {vddd} 5.506u 0)
VLAT lat_s 0 PWL(0 0 2.5u 0 2.503u {vddd} 3.003u {vddd} 3.006u 0 5.5u 0 5.503u {vddd} 6.003u {vddd} 6.006u 0)
RRST rst_s ph_rst 300
RPRE pre_s ph_pre 300
RAMP amp_s ph_amp 300
RLAT lat_s ph_lat 300

* DUT
Xdut vddd 0 vclamp inp inn ph_rst ph_pre ph_amp ph_lat dec comparator
CDEC dec 0 5f
.nodeset v(xdut.q)=0 v(xdut.qb)=1

* ANALYSIS
.control
* At ss and -40 C gmin and source stepping fail, and the transient operating point that
* follows them stops with 'timestep too small'. Started at once, it converges.
optran 0 0 0 100n 10u 0
save v(dec) v(vddd) v(vclamp) i(VDD)
tran 100n 36u
meas tran charge integ i(VDD) from=3u to=6u
meas tran leak avg i(VDD) from=16u to=36u
meas tran level_pos find v(dec) at=3.02u
meas tran level_neg find v(dec) at=6.02u
meas tran supply find v(vddd) at=6u
meas tran clamp find v(vclamp) at=6u
let iddd = -1e9 * leak
let energy = 1e12 * (-charge) * supply
let up = level_pos gt 0.5 * supply
let down = level_neg gt 0.5 * supply
echo "iddd_na = $&iddd"
echo "edec_pj = $&energy"
echo "dec_pos = $&up"
echo "dec_neg = $&down"
echo "vclamp_v = $&clamp"
.endc

.end

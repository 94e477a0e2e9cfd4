lavbiascal model fit: comparator offsets of three instances, each its own mismatch draw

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
* Three clocks a decision as in the SAR, with the logic's sub-nanosecond edges. The first
* decision only sets the latch tail's level and is not used.
VRST rst_s 0 PULSE({vddd} 0 20n 0.3n 0.3n 2u 3u)
VPRE pre_s 0 PULSE(0 {vddd} 20n 0.3n 0.3n 1u 3u)
VAMP amp_s 0 PULSE(0 {vddd} 1.02u 0.3n 0.3n 0.5u 3u)
VLAT lat_s 0 PULSE(0 {vddd} 1.52u 0.3n 0.3n 0.5u 3u)

* INSTANCES
* SENSE through 60 kOhm and 5 pF, VREF through 1 kOhm and 1 pF of pad.
VP0 sense_src0 0 0.6
RP0 sense_src0 inp0 60k
CP0 inp0 0 5p
VN0 vref_src0 0 0.6
RN0 vref_src0 inn0 1k
CN0 inn0 0 1p
RRST0 rst_s ph_rst0 300
RPRE0 pre_s ph_pre0 300
RAMP0 amp_s ph_amp0 300
RLAT0 lat_s ph_lat0 300
Xdut0 vddd 0 vclamp inp0 inn0 ph_rst0 ph_pre0 ph_amp0 ph_lat0 dec0 comparator
CDEC0 dec0 0 5f

VP1 sense_src1 0 0.6
RP1 sense_src1 inp1 60k
CP1 inp1 0 5p
VN1 vref_src1 0 0.6
RN1 vref_src1 inn1 1k
CN1 inn1 0 1p
RRST1 rst_s ph_rst1 300
RPRE1 pre_s ph_pre1 300
RAMP1 amp_s ph_amp1 300
RLAT1 lat_s ph_lat1 300
Xdut1 vddd 0 vclamp inp1 inn1 ph_rst1 ph_pre1 ph_amp1 ph_lat1 dec1 comparator
CDEC1 dec1 0 5f

VP2 sense_src2 0 0.6
RP2 sense_src2 inp2 60k
CP2 inp2 0 5p
VN2 vref_src2 0 0.6
RN2 vref_src2 inn2 1k
CN2 inn2 0 1p
RRST2 rst_s ph_rst2 300
RPRE2 pre_s ph_pre2 300
RAMP2 amp_s ph_amp2 300
RLAT2 lat_s ph_lat2 300
Xdut2 vddd 0 vclamp inp2 inn2 ph_rst2 ph_pre2 ph_amp2 ph_lat2 dec2 comparator
CDEC2 dec2 0 5f

.nodeset v(xdut0.q)=0 v(xdut0.qb)=1 v(xdut1.q)=0 v(xdut1.qb)=1 v(xdut2.q)=0 v(xdut2.qb)=1

* ANALYSIS
* The preamplifier's output at the end of amplify, at zero input and at +1 mV, gives its gain and
* the input where it crosses zero. That is the offset of the preamplifier, and the latch's own
* offset, divided by that gain, is left out. The input changes just after the first decision.
.control
optran 0 0 0 100n 10u 0
option trtol=14
save v(xdut0.out1) v(xdut0.out2) v(xdut1.out1) v(xdut1.out2) v(xdut2.out1) v(xdut2.out2)
stop when time > 5.03u
tran 50n 8.03u
delete all
alter vp0 dc = 0.6005
alter vn0 dc = 0.5995
alter vp1 dc = 0.6005
alter vn1 dc = 0.5995
alter vp2 dc = 0.6005
alter vn2 dc = 0.5995
resume
meas tran out1_0_0 find v(xdut0.out1) at=4.515u
meas tran out2_0_0 find v(xdut0.out2) at=4.515u
meas tran out1_1_0 find v(xdut1.out1) at=4.515u
meas tran out2_1_0 find v(xdut1.out2) at=4.515u
meas tran out1_2_0 find v(xdut2.out1) at=4.515u
meas tran out2_2_0 find v(xdut2.out2) at=4.515u
meas tran out1_0_1 find v(xdut0.out1) at=7.515u
meas tran out2_0_1 find v(xdut0.out2) at=7.515u
meas tran out1_1_1 find v(xdut1.out1) at=7.515u
meas tran out2_1_1 find v(xdut1.out2) at=7.515u
meas tran out1_2_1 find v(xdut2.out1) at=7.515u
meas tran out2_2_1 find v(xdut2.out2) at=7.515u
let zero = out2_0_0 - out1_0_0
let gain = (out2_0_1 - out1_0_1 - zero) / 1m
if gain > 0
  let offset_mv = -1000 * zero / gain
  echo "comparator_offset 0 $&offset_mv $&gain"
end
let zero = out2_1_0 - out1_1_0
let gain = (out2_1_1 - out1_1_1 - zero) / 1m
if gain > 0
  let offset_mv = -1000 * zero / gain
  echo "comparator_offset 1 $&offset_mv $&gain"
end
let zero = out2_2_0 - out1_2_0
let gain = (out2_2_1 - out1_2_1 - zero) / 1m
if gain > 0
  let offset_mv = -1000 * zero / gain
  echo "comparator_offset 2 $&offset_mv $&gain"
end
.endc

.end

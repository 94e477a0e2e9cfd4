comparator input offset from a bounded search of consecutive decisions

* SUPPLIES
VDDA vdda 0 {vdd}
VDD vddd 0 {vddd}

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

* INPUTS
* VREF has 1 pF of pad and protection on its pin.
VP sense_src 0 0.6
RP sense_src inp 60k
CP inp 0 5p
VN vref_src 0 0.6
RN vref_src inn 1k
CN inn 0 1p

* CLOCK PHASES
* One transient makes every decision of the search, three clocks each as in the SAR. The
* operating point is the end of a latch phase, so the first decision already follows a latch
* and a whole reset, as every later one does, and none is thrown away. DEC is read 10 ns
* before the latch phase ends, where the SAR registers it and loads its next trial. The next
* input is applied 5 ns before that edge, when DEC has settled and both input switches are
* open, so the run stops short of the last decision's closing edge.
* The phases have the logic's sub-nanosecond edges.
VRST rst_s 0 PULSE(0 {vddd} 20.3n 0.3n 0.3n 999.4n 3u)
VPRE pre_s 0 PULSE(0 {vddd} 1.02u 0.3n 0.3n 1u 3u)
VAMP amp_s 0 PULSE(0 {vddd} 2.02u 0.3n 0.3n 0.5u 3u)
VLAT lat_s 0 PULSE({vddd} 0 20.3n 0.3n 0.3n 2.4994u 3u)
RRST rst_s ph_rst 300
RPRE pre_s ph_pre 300
RAMP amp_s ph_amp 300
RLAT lat_s ph_lat 300

* DUT
Xdut vddd 0 vclamp inp inn ph_rst ph_pre ph_amp ph_lat dec comparator
CDEC dec 0 5f

* Start from DEC low, as after a decision for the lower input.
.nodeset v(xdut.q)=0 v(xdut.qb)=1

* ANALYSIS
.control
* At ss and -40 C gmin and source stepping fail, and the transient operating point that
* follows them stops with 'timestep too small'. Started at once, it converges.
optran 0 0 0 100n 10u 0
* Twice the default truncation tolerance moves the threshold by microvolts against the
* 0.1 mV grid and saves a sixth of the iterations. Four times the default stopped a sample
* at ff and 125 C with a timestep too small in the core.
* The trapezoidal rule takes a third fewer iterations here than the header's Gear rule, with
* the same thresholds on 19 of 24 samples at ss and ff and one grid point apart on the other
* five. Against Gear at trtol 3 on two of those five, each rule at 14 was one point off once,
* so either rule resolves the threshold to a grid point. Undamped, the rule stopped 2 of 180
* samples with a timestep too small (ngspice named ENB_H's node), and with xmu 0.45 a third
* stopped. With xmu 0.4, which damps the rule a little more, all 210 samples finish; of the
* three that had stopped, two give Gear's thresholds and one lies a grid point above.
option trtol=14 method=trap xmu=0.4
save v(dec) v(vddd) v(vclamp) v(xdut.out1) v(xdut.out2)
setplot const
let grid = 0.1m
let k = 0
let lo = -1000
let hi = 1000
let step = 2
let o_first = 0
let gain = 0
let gain_ok = 0
let clamp_v = 0
let stage = 0
let runs = 0
let ok = 0
let d = 0
let o = 0

* Inputs lie on a 0.1 mV grid, and the search ends when two neighbouring points decide
* differently. From zero it steps outwards by two points and doubles its step every time,
* and it bisects once it has crossed. Thresholds beyond 50 mV are not searched.
* A failed measure keeps its old value, so each one starts from an impossible value.
while runs lt 18 and stage = 0
  let t_amp = 2.515u + 3u * runs
  let t_dec = 3.01u + 3u * runs
  let t_next = 3.015u + 3u * runs
  set amp_at = "$&t_amp"
  set dec_at = "$&t_dec"
  delete all
  stop when time > $&t_next
  if runs = 0
    tran 50n 55.1u
    set tran_plot = $curplot
  else
    let p_in = 0.6 + k * grid / 2
    let n_in = 0.6 - k * grid / 2
    alter VP dc = $&p_in
    alter VN dc = $&n_in
    resume
  end
  setplot $tran_plot
  let decision = -10
  let supply = -10
  let out_n = -10
  let out_p = -10
  let clamp = -10
  meas tran decision find v(dec) at=$dec_at
  meas tran supply find v(vddd) at=$dec_at
  meas tran out_n find v(xdut.out1) at=$amp_at
  meas tran out_p find v(xdut.out2) at=$amp_at
  meas tran clamp find v(vclamp) at=$amp_at
  let const.ok = decision gt -5 and supply gt 0 and out_n gt -5 and out_p gt -5 and clamp gt 0
  let const.d = decision gt 0.5 * supply
  let const.o = out_p - out_n
  let const.clamp_v = clamp
  setplot const
  let runs = runs + 1
  if ok = 0
    let stage = 2
  else
    if runs = 1
      let o_first = o
    else
      let gain = (o - o_first) / (k * grid)
      let gain_ok = 1
    end
    if d
      let hi = k
    else
      let lo = k
    end
    if hi - lo lt 1.5
      let stage = 1
    end
  end
  if stage = 0
    if hi gt 999
      let k = lo + step
    else
      if lo lt -999
        let k = hi - step
      else
        let k = floor((lo + hi) / 2)
      end
    end
    let step = 2 * step
    if abs(k) gt 500
      let stage = 3
    end
  end
end

* Only a search that bracketed the threshold gives an offset, and only a measured output
* at a second input gives a gain.
if stage = 1
  let vos = 1000 * grid * (lo + hi) / 2
  echo "vos_mv = $&vos"
end
if gain_ok = 1 and stage ne 2
  echo "preamp_gain = $&gain"
end
if runs gt 0 and stage ne 2
  echo "vclamp_v = $&clamp_v"
end
echo "search_runs = $&runs"
.endc

.end

comparator input offset from a bounded search of single decisions

* PARAMETERS
.param vd=0

* SOURCES
VDD vddd 0 {vddd}
VCL vclamp 0 1.8
VP sense_src 0 {0.6+vd/2}
RP sense_src inp 60k
CP inp 0 5p
VN vref_src 0 {0.6-vd/2}
RN vref_src inn 1k

* Each run starts parked, then precharges, amplifies and latches once. The operating point
* is the settled reset, so 20 ns of reset stand in for the first clock.
VRST rst_s 0 PULSE({vddd} 0 20n 3n 3n 2u 3u)
VPRE pre_s 0 PULSE(0 {vddd} 20n 3n 3n 1u 3u)
VAMP amp_s 0 PULSE(0 {vddd} 1.02u 3n 3n 0.5u 3u)
VLAT lat_s 0 PULSE(0 {vddd} 1.52u 3n 3n 0.5u 3u)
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
save v(dec) v(vddd) v(xdut.out1) v(xdut.out2)
setplot const
let x = 0
let lo = -1
let hi = 1
let step = 0.2m
let dir = 1
let stage = 0
let runs = 0
let d = 0
let out = 0
let out_first = 0
let measured = 0

* A decision at zero input, then outwards in doubling steps until DEC changes, then bisection.
* The first two decisions also give the preamplifier gain at the end of amplify.
while const.runs lt 16 and const.stage lt 3
  alterparam vd = $&const.x
  reset
  tran 50n 1.62u
  meas tran decision find v(dec) at=1.6u
  meas tran supply find v(vddd) at=1.6u
  meas tran out_n find v(xdut.out1) at=1.515u
  meas tran out_p find v(xdut.out2) at=1.515u
  let const.d = decision gt 0.5 * supply
  let const.out = out_p - out_n
  let const.measured = const.measured + 1 + 0 * (out_p - out_n)
  setplot const
  let runs = runs + 1
  if d
    let hi = x
  else
    let lo = x
  end
  if runs = 1
    let out_first = out
  end
  if runs = 2 and measured = 2
    let gain = (out - out_first) / x
  end
  if stage = 0
    let dir = 1 - 2 * d
    let stage = 1
  else
    if stage = 1
      if dir * (2 * d - 1) gt 0
        let stage = 2
      else
        let step = 2 * step
      end
    end
  end
  if stage = 1
    let x = x + dir * step
  end
  if stage = 2
    if hi - lo lt 0.101m
      let stage = 3
    else
      let x = (lo + hi) / 2
    end
  end
end

* Only a search that bracketed the threshold gives an offset, and only two measured
* preamplifier outputs give a gain. A failed measure leaves the old value in const.
if stage = 3
  let vos = 1000 * (lo + hi) / 2
  echo "vos_mv = $&vos"
end
echo "preamp_gain = $&gain"
echo "search_runs = $&runs"
.endc

.end

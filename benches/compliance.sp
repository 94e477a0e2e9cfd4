lavbiascal output compliance at VDDA 2.7 V with the trim held, bias path without the comparator

* PARAMETERS
.param vref=0.6 rsense=60k
.param tramp=10u tstart=1u
.param tfirst={tstart + tramp + 7u} ttrial=2u tsettle=0.5u tlead=10n tedge=1n
.param tlast={tfirst + 7*ttrial}
.param tstep={tlast + 4u} tstop={tstep + 8u}
.csparam vddd_c={vddd}
.csparam tfirst_c={tfirst}
.csparam ttrial_c={ttrial}
.csparam tsettle_c={tsettle}
.csparam tlead_c={tlead}
.csparam tedge_c={tedge}
.csparam tstep_c={tstep}
.csparam tstop_c={tstop}

* SUPPLIES
* Every supply and EN start at 0 V, so the operating point is the unpowered circuit.
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} 2.7)
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 pwl(0 0 {tstart/2} {vddd})
Rddd vddd_src vddd 1
Cddd vddd 0 100n

* CONTROLS
Ven en_src 0 pwl(0 0 {tstart/2} {vddd})
Ren en_src en 1k
Vref vref_src 0 {vref}
Rref vref_src vref 500
Cref vref 0 1p

* TRIM WORD
* The SAR's reset code 64 follows VDDD up. The search below rewrites each source after
* every decision, with an edge that starts 10 ns after the decision.
Vtrim6 trim6_src 0 pwl(0 0 {tstart/2} {vddd})
Vtrim5 trim5_src 0 pwl(0 0 1 0)
Vtrim4 trim4_src 0 pwl(0 0 1 0)
Vtrim3 trim3_src 0 pwl(0 0 1 0)
Vtrim2 trim2_src 0 pwl(0 0 1 0)
Vtrim1 trim1_src 0 pwl(0 0 1 0)
Vtrim0 trim0_src 0 pwl(0 0 1 0)
Vtrimh half_src 0 pwl(0 0 1 0)
Rtrim6 trim6_src trim6 1k
Rtrim5 trim5_src trim5 1k
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k
Rtrimh half_src half 1k
Cw_trim6 trim6 0 20f
Cw_trim5 trim5 0 20f
Cw_trim4 trim4 0 20f
Cw_trim3 trim3 0 20f
Cw_trim2 trim2 0 20f
Cw_trim1 trim1 0 20f
Cw_trim0 trim0 0 20f
Cw_half half 0 20f

* EDGE TIMES
* A source rewritten during the run gives the simulator no breakpoints, and an edge inside
* a long step stopped the slow corner with a timestep too small. This flat source puts a
* breakpoint at both ends of every edge that the search can make.
Vpace pace 0 pwl(0 0
+ {tfirst+0*ttrial+tlead} 0 {tfirst+0*ttrial+tlead+tedge} 0
+ {tfirst+1*ttrial+tlead} 0 {tfirst+1*ttrial+tlead+tedge} 0
+ {tfirst+2*ttrial+tlead} 0 {tfirst+2*ttrial+tlead+tedge} 0
+ {tfirst+3*ttrial+tlead} 0 {tfirst+3*ttrial+tlead+tedge} 0
+ {tfirst+4*ttrial+tlead} 0 {tfirst+4*ttrial+tlead+tedge} 0
+ {tfirst+5*ttrial+tlead} 0 {tfirst+5*ttrial+tlead+tedge} 0
+ {tfirst+6*ttrial+tlead} 0 {tfirst+6*ttrial+tlead+tedge} 0
+ {tfirst+7*ttrial+tlead} 0 {tfirst+7*ttrial+tlead+tedge} 0
+ )
Rpace pace 0 1meg

* SENSE PIN
Rsense sense 0 {rsense}
Csense sense 0 5p

* OUTPUTS
* After the search every output steps together to 0.5 and then 2.3 V, 4 us a level, and
* the last 2 us of each level are averaged. A cascoded sink's current rises steadily with
* its voltage, so the ends of the range bound its change.
Vout0 iout0 0 pwl(0 1.2 {tstep} 1.2 {tstep+0.2u} 0.5 {tstep+4u} 0.5 {tstep+4.2u} 2.3)
Vout1 iout1 0 pwl(0 1.2 {tstep} 1.2 {tstep+0.2u} 0.5 {tstep+4u} 0.5 {tstep+4.2u} 2.3)
Vout2 iout2 0 pwl(0 1.2 {tstep} 1.2 {tstep+0.2u} 0.5 {tstep+4u} 0.5 {tstep+4.2u} 2.3)
Vout3 iout3 0 pwl(0 1.2 {tstep} 1.2 {tstep+0.2u} 0.5 {tstep+4u} 0.5 {tstep+4.2u} 2.3)

* BIAS PATH
* The blocks of the top cell less the comparator, wired as in the top cell.
Xcore vdda 0 en_h enb_h vbp vbpc ibias icore vclamp core
Xmonitor vdda vddd 0 icore core_ok hold_h supply_monitor
Xshift_en vddd vdda 0 hold_h en en_h enb_h level_shifter
Xshift6 vddd vdda 0 hold_h trim6 t_h6 tb_h6 level_shifter
Xshift5 vddd vdda 0 hold_h trim5 t_h5 tb_h5 level_shifter
Xshift4 vddd vdda 0 hold_h trim4 t_h4 tb_h4 level_shifter
Xshift3 vddd vdda 0 hold_h trim3 t_h3 tb_h3 level_shifter
Xshift2 vddd vdda 0 hold_h trim2 t_h2 tb_h2 level_shifter
Xshift1 vddd vdda 0 hold_h trim1 t_h1 tb_h1 level_shifter
Xshift0 vddd vdda 0 hold_h trim0 t_h0 tb_h0 level_shifter
Xshift_half vddd vdda 0 hold_h half half_h halfb_h level_shifter
Xdac vdda 0 vbp vbpc t_h6 t_h5 t_h4 t_h3 t_h2 t_h1 t_h0
+ tb_h6 tb_h5 tb_h4 tb_h3 tb_h2 tb_h1 tb_h0 half_h halfb_h idac trim_dac
Xtree vdda 0 idac ibias en_h iout0 iout1 iout2 iout3 sense mirror_tree
Cw_idac idac 0 50f
Cw_vbp vbp 0 100f
Cw_vbpc vbpc 0 100f
Cw_vclamp vclamp 0 30f
Cw_sense sense 0 30f

.control
* The row judges the outputs with the trim held, and the comparator and the SAR are judged
* by the calibrate bench, so this deck finds the code itself. It repeats the SAR's order
* (bits 6 to 0 from code 64, then the half unit and the rounding), reads SENSE against VREF
* 2 us after each trial code as the comparator would, and holds the final code.
save v(sense) v(vref) v(core_ok) i(vout0) i(vout1) i(vout2) i(vout3)
* XSPICE cuts trtol to 1 whenever a code model is loaded; the simulator's own default is 7.
set xtrtol=7

* SEARCH STATE
* Vectors that the transient plot writes must exist in the constants plot beforehand.
let threshold = vddd_c / 2
let previous = 64
let previous_half = 0
let code = 64
let half = 0
let step = 0
let low_seen = 0
let high_seen = 0
let settled = 1
let sense_now = 0
let sense_mid = 0
let sense_early = 0
let ref_now = 0

* TRIAL CODE
* The run stops on the first time point after each decision, so before the edge starts.
let t_read = tfirst_c
set read_at = "$&t_read"
stop when time > $&t_read
tran 20n $&tstop_c 0 20n
set tran_plot = $curplot
setplot const

while step lt 8

  * DECISION
  let t_mid = t_read - tsettle_c
  let t_early = t_mid - tsettle_c
  set mid_at = "$&t_mid"
  set early_at = "$&t_early"
  setplot $tran_plot
  let result = -10
  meas tran result find v(sense) at=$read_at
  let const.sense_now = result
  let result = -10
  meas tran result find v(sense) at=$mid_at
  let const.sense_mid = result
  let result = -10
  meas tran result find v(sense) at=$early_at
  let const.sense_early = result
  let result = -10
  meas tran result find v(vref) at=$read_at
  let const.ref_now = result
  setplot const
  let above = sense_now gt ref_now

  * SETTLING
  * A trial counts as settled when SENSE moved less than 0.1 mV over its last 0.5 us, or
  * when its last 1 us, extrapolated as one exponential, leaves it on the same side of VREF.
  let late = sense_now - sense_mid
  let earlier = sense_mid - sense_early
  if abs(late) ge 0.1m
    if late * earlier gt 0 and abs(late) lt abs(earlier)
      let ratio = late / earlier
      let final = sense_now + late * ratio / (1 - ratio)
      if (final gt ref_now) ne above
        let settled = 0
      end
    else
      let settled = 0
    end
  end
  if above
    let high_seen = 1
  else
    let low_seen = 1
  end

  * NEXT CODE, AS IN THE SAR
  if step lt 7
    let place = 2 ^ (6 - step)
    if above
      let code = code - place
    end
    if step = 6
      let half = 1
    else
      let code = code + place / 2
    end
  else
    if above = 0 and code lt 127
      let code = code + 1
    end
    let half = 0
  end

  * NEXT EDGE
  let t_edge = t_read + tlead_c
  let t_top = t_edge + tedge_c
  let weight = 64
  foreach bit 6 5 4 3 2 1 0
    let old = vddd_c * (floor(previous / weight) - 2 * floor(previous / weight / 2))
    let new = vddd_c * (floor(code / weight) - 2 * floor(code / weight / 2))
    alter vtrim$bit pwl = [ 0 $&old $&t_edge $&old $&t_top $&new ]
    let weight = weight / 2
  end
  let old = vddd_c * previous_half
  let new = vddd_c * half
  alter vtrimh pwl = [ 0 $&old $&t_edge $&old $&t_top $&new ]
  let previous = code
  let previous_half = half
  let step = step + 1

  * From the first decision on, the truncation tolerance is 40, as in the calibrate bench.
  if step = 1
    option trtol=40
    set xtrtol=40
  end
  if step lt 8
    let t_read = tfirst_c + step * ttrial_c
    set read_at = "$&t_read"
    delete all
    stop when time > $&t_read
    resume
  end
end

delete all
resume

* LEVELS AFTER THE SEARCH
setplot $tran_plot
let code = const.code
let t_step = const.tstep_c
let t_first = const.tfirst_c
let t_nominal = t_step - 2u
let t_end = t_step + 8u
meas tran ok_held min v(core_ok) from=$&t_first to=$&t_end
if const.settled = 0
  echo "SENSE had not settled at a trial"
end
if const.low_seen = 0 or const.high_seen = 0
  echo "SENSE never crossed VREF in the search"
end
if ok_held < const.threshold
  echo "CORE_OK was low between the search and the last level"
end
if const.settled = 1 and const.low_seen = 1 and const.high_seen = 1 and ok_held > const.threshold
  echo "code = $&code"
  let dev_pct = 0
  foreach out vout0 vout1 vout2 vout3
    meas tran i_nominal avg i($out) from=$&t_nominal to=$&t_step
    let i_min = i_nominal
    let i_max = i_nominal
    foreach end 4u 8u
      let t_to = t_step + $end
      let t_from = t_to - 2u
      meas tran i_level avg i($out) from=$&t_from to=$&t_to
      if i_level < i_min
        let i_min = i_level
      end
      if i_level > i_max
        let i_max = i_level
      end
    end
    let dev = 100 * (i_max - i_min) / abs(i_nominal)
    echo "dev_$out = $&dev"
    if dev > dev_pct
      let dev_pct = dev
    end
  end
  echo "dev_pct = $&dev_pct"
end
.endc

.end

lavbiascal sense window against the DAC unit at SENSE, and the outputs while it switches

* PARAMETERS
.param vref=0.6 rsense=60k
.param tzero=5u tcode=4u tphase=4u tread=2u tlead=10n tedge=1n
.param tfull={tzero} theld={tzero+tcode} twindow={theld+tphase} tstop={twindow+6*tphase}
.csparam vref_c={vref}
.csparam vddd_c={vddd}
.csparam rsense_c={rsense}
.csparam tfull_c={tfull}
.csparam theld_c={theld}
.csparam twindow_c={twindow}
.csparam tphase_c={tphase}
.csparam tread_c={tread}
.csparam tlead_c={tlead}
.csparam tedge_c={tedge}
.csparam tstop_c={tstop}

* SUPPLIES
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 1
Cddd vddd 0 100n

* CONTROLS
* VDDD is up throughout, so the supply monitor holds HOLD_H low. EN_H and the half-unit
* control never move here, so they come through a shifter's output resistance.
Rhold hold_h 0 10k
Ren vdda en_h 10k
Renb enb_h 0 10k
Rhalf half_h 0 10k
Rhalfb vdda halfb_h 10k

* TRIM WORD
* The word steps from code 0 to 127 at tfull. The analysis adds the step to the held code
* once it has read SENSE at both ends, with an edge that starts 10 ns after theld.
Vtrim6 trim6_src 0 pwl(0 0 {tfull+tlead} 0 {tfull+tlead+tedge} {vddd})
Vtrim5 trim5_src 0 pwl(0 0 {tfull+tlead} 0 {tfull+tlead+tedge} {vddd})
Vtrim4 trim4_src 0 pwl(0 0 {tfull+tlead} 0 {tfull+tlead+tedge} {vddd})
Vtrim3 trim3_src 0 pwl(0 0 {tfull+tlead} 0 {tfull+tlead+tedge} {vddd})
Vtrim2 trim2_src 0 pwl(0 0 {tfull+tlead} 0 {tfull+tlead+tedge} {vddd})
Vtrim1 trim1_src 0 pwl(0 0 {tfull+tlead} 0 {tfull+tlead+tedge} {vddd})
Vtrim0 trim0_src 0 pwl(0 0 {tfull+tlead} 0 {tfull+tlead+tedge} {vddd})
Rtrim6 trim6_src trim6 1k
Rtrim5 trim5_src trim5 1k
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k
Cw_trim6 trim6 0 20f
Cw_trim5 trim5 0 20f
Cw_trim4 trim4 0 20f
Cw_trim3 trim3 0 20f
Cw_trim2 trim2 0 20f
Cw_trim1 trim1 0 20f
Cw_trim0 trim0 0 20f

* EDGE TIME
* A source rewritten during the run gives the simulator no breakpoint, so this flat source
* puts one at both ends of the held code's edge.
Vpace pace 0 pwl(0 0 {theld+tlead} 0 {theld+tlead+tedge} 0)
Rpace pace 0 1meg

* WINDOW CONTROLS
* From twindow the window goes up, wide up, off, down, wide down and off, one phase each.
Vwup wup_src 0 pwl(0 0 {twindow} 0 {twindow+tedge} {vddd} {twindow+2*tphase} {vddd}
+ {twindow+2*tphase+tedge} 0)
Vwdn wdn_src 0 pwl(0 0 {twindow+3*tphase} 0 {twindow+3*tphase+tedge} {vddd}
+ {twindow+5*tphase} {vddd} {twindow+5*tphase+tedge} 0)
Vwide wide_src 0 pwl(0 0 {twindow+tphase} 0 {twindow+tphase+tedge} {vddd}
+ {twindow+2*tphase} {vddd} {twindow+2*tphase+tedge} 0
+ {twindow+4*tphase} 0 {twindow+4*tphase+tedge} {vddd}
+ {twindow+5*tphase} {vddd} {twindow+5*tphase+tedge} 0)
Rwup wup_src wup 1k
Rwdn wdn_src wdn 1k
Rwide wide_src wide 1k
Cw_wup wup 0 20f
Cw_wdn wdn 0 20f
Cw_wide wide 0 20f

* SENSE PIN
Rsense sense 0 {rsense}
Csense sense 0 5p

* OUTPUTS AT 1.2 V
Vout0 iout0 0 1.2
Vout1 iout1 0 1.2
Vout2 iout2 0 1.2
Vout3 iout3 0 1.2

* BIAS PATH AND WINDOW
* The blocks of the top cell that carry SENSE, wired as in the top cell. The comparator is
* left out, because parked it hangs only a pass device on SENSE. With its extraction in
* place no figure moved by more than 0.0005 units at typ, and the run took 43 CPU-s
* instead of 25. Vwindow carries the window's own current into SENSE.
Xcore vdda 0 en_h enb_h vbp vbpc ibias icore vclamp core
Xshift6 vddd vdda 0 hold_h trim6 t_h6 tb_h6 level_shifter
Xshift5 vddd vdda 0 hold_h trim5 t_h5 tb_h5 level_shifter
Xshift4 vddd vdda 0 hold_h trim4 t_h4 tb_h4 level_shifter
Xshift3 vddd vdda 0 hold_h trim3 t_h3 tb_h3 level_shifter
Xshift2 vddd vdda 0 hold_h trim2 t_h2 tb_h2 level_shifter
Xshift1 vddd vdda 0 hold_h trim1 t_h1 tb_h1 level_shifter
Xshift0 vddd vdda 0 hold_h trim0 t_h0 tb_h0 level_shifter
Xshift_wup vddd vdda 0 hold_h wup wup_h wupb_h level_shifter
Xshift_wdn vddd vdda 0 hold_h wdn wdn_h wdnb_h level_shifter
Xshift_wide vddd vdda 0 hold_h wide wide_h wideb_h level_shifter
Xdac vdda 0 vbp vbpc t_h6 t_h5 t_h4 t_h3 t_h2 t_h1 t_h0
+ tb_h6 tb_h5 tb_h4 tb_h3 tb_h2 tb_h1 tb_h0 half_h halfb_h idac trim_dac
Xtree vdda 0 idac ibias en_h iout0 iout1 iout2 iout3 sense mirror_tree
Xwindow vdda 0 vbp vbpc wup_h wupb_h wdn_h wdnb_h wide_h wideb_h window sense_window
Vwindow window sense 0
Cw_idac idac 0 50f
Cw_vbp vbp 0 100f
Cw_vbpc vbpc 0 100f
Cw_vclamp vclamp 0 30f
Cw_sense sense 0 30f

.control
save v(sense) i(vout0) i(vout1) i(vout2) i(vout3) i(vwindow)

* OPERATING POINT
* At ss and -40 C gmin and source stepping fail, and they cost half the rest of the run
* before ngspice falls back to a transient operating point. It is started at once.
optran 0 0 0 100n 10u 0

* CODES 0 AND 127
* Vectors that the transient plot writes must exist in the constants plot beforehand.
let sense_zero = -1
let sense_full = -1
stop when time > $&theld_c
tran 10n $&tstop_c 0 100n
set tran_plot = $curplot
let t_from = tfull_c - 1u
let zero = -1
meas tran zero avg v(sense) from=$&t_from to=$&tfull_c
let t_from = theld_c - 1u
let full = -1
meas tran full avg v(sense) from=$&t_from to=$&theld_c
let const.sense_zero = zero
let const.sense_full = full

* HELD CODE
* The code nearest VREF, where tracking holds SENSE. The unit is the change of SENSE from
* code 0 to code 127 over 127 codes, through the same tree and pin as the window's current.
setplot const
let lsb_v = (sense_full - sense_zero) / 127
let code = -1
if sense_zero > 0 and lsb_v > 0.1m
  let code = floor((vref_c - sense_zero) / lsb_v + 0.5)
  if code < 0
    let code = 0
  end
  if code > 127
    let code = 127
  end
end
let t_start = tfull_c + tlead_c
let t_rise = t_start + tedge_c
let t_edge = theld_c + tlead_c
let t_top = t_edge + tedge_c
let weight = 64
foreach bit 6 5 4 3 2 1 0
  let bit_level = 0
  if code ge 0
    let bit_level = vddd_c * (floor(code / weight) - 2 * floor(code / weight / 2))
  end
  alter vtrim$bit pwl = [ 0 0 $&t_start 0 $&t_rise $&vddd_c $&t_edge $&vddd_c $&t_top $&bit_level ]
  let weight = weight / 2
end
setplot $tran_plot
delete all
resume

* PHASE LEVELS
* Each phase's level is the mean of its last microsecond. Phases 0, 3 and 6 are off, and
* each window is taken against the off level interpolated from the off phases on both
* sides of it, so a steady drift of SENSE cancels.
let valid = 1
if const.code < 0
  let valid = 0
end
let lsb_v = const.lsb_v
let level = vector(7)
let index = 0
while index lt 7
  let t_end = twindow_c + index * tphase_c
  let t_from = t_end - 1u
  let mean = -1
  meas tran mean avg v(sense) from=$&t_from to=$&t_end
  if mean < 0
    let valid = 0
  end
  let level[index] = mean
  let index = index + 1
end

* WINDOW IN UNITS
let up_units = (level[1] - (2 * level[0] + level[3]) / 3) / lsb_v
let wide_up_units = (level[2] - (level[0] + 2 * level[3]) / 3) / lsb_v
let down_units = ((2 * level[3] + level[6]) / 3 - level[4]) / lsb_v
let wide_down_units = ((level[3] + 2 * level[6]) / 3 - level[5]) / lsb_v

* WINDOW OFF
let t_from = twindow_c - 1u
let off = 0
meas tran off avg i(vwindow) from=$&t_from to=$&twindow_c
let off_pa = 1e12 * abs(off)

* SETTLING
* SENSE 2 us after each of the six edges, against the level of the phase that the edge
* starts. An edge that moved SENSE by less than a quarter of a unit voids every figure.
let settle_lsb = 0
let index = 1
while index lt 7
  let t_read = twindow_c + (index - 1) * tphase_c + tread_c
  let read = -1
  meas tran read find v(sense) at=$&t_read
  if read < 0
    let valid = 0
  end
  if abs(level[index] - level[index - 1]) < 0.25 * lsb_v
    let valid = 0
  end
  let error = abs(read - level[index]) / lsb_v
  if error > settle_lsb
    let settle_lsb = error
  end
  let index = index + 1
end

* OUTPUTS
* The largest excursion of any output from its level before the first edge.
let quiet_pct = 0
let t_from = twindow_c - 1u
foreach out vout0 vout1 vout2 vout3
  let base = 0
  let high = 0
  let low = 0
  meas tran base avg i($out) from=$&t_from to=$&twindow_c
  meas tran high max i($out) from=$&twindow_c to=$&tstop_c
  meas tran low min i($out) from=$&twindow_c to=$&tstop_c
  if abs(base) < 1u
    let valid = 0
  else
    let change = 100 * (high - low + abs(high + low - 2 * base)) / 2 / abs(base)
    if change > quiet_pct
      let quiet_pct = change
    end
  end
end

if valid = 1
  let code = const.code
  let unit_na = 1e9 * lsb_v / rsense_c
  echo "code = $&code"
  echo "unit_na = $&unit_na"
  echo "up_units = $&up_units"
  echo "down_units = $&down_units"
  echo "wide_up_units = $&wide_up_units"
  echo "wide_down_units = $&wide_down_units"
  echo "off_pa = $&off_pa"
  echo "settle_lsb = $&settle_lsb"
  echo "quiet_pct = $&quiet_pct"
else
  echo "no window figures: a level is missing or an edge left SENSE where it was"
end
.endc

.end

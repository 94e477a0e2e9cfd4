lavbiascal background tracking across the major carry, whole circuit

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param rsense=60k
* fixed units of the trim DAC, for the LSB at SENSE
.param nfixed=85
.param tramp=10u tstart=1u
.param tclk=1u
* start-up target on code 63, then three codes up, across the major carry
.param code_start=63 code_end=66
* SENSE at code 64 is held before the first decision; tracking from ttrack, VREF steps at tstep
.param tsample={tstart + tramp + 6.5u}
.param ttrack=42u tstep=60u
* TRACK falls after the third step; the window is off two synchroniser clocks and a test later
.param tuntrack={tstep + 48u}
.param tstop={tuntrack + 8u}
* row blanking: 5 clocks high in every 15, a fifth of a clock off the clock edges
.param tupd_first=40.3u tupd_high=5u tupd_period=15u
.csparam tstop_c={tstop}
.csparam tsearch_c={tstart + tramp + 5u}

* SUPPLIES
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 pwl(0 0 {tstart/2} {vddd})
Rddd vddd_src vddd 1
Cddd vddd 0 100n

* CONTROLS
Vclk clk_src 0 pulse(0 {vddd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_src clk 100
Ven en_src 0 pwl(0 0 {tstart/2} {vddd})
Ren en_src en 1k
Vtrack track_src 0 pwl(0 0 {ttrack} 0 {ttrack+5n} {vddd} {tuntrack} {vddd} {tuntrack+5n} 0)
Rtrack track_src track 1k
Vupd upd_src 0 pulse(0 {vddd} {tupd_first} 5n 5n {tupd_high-5n} {tupd_period})
Rupd upd_src upd 1k

* TARGET
* SENSE at code 64 is sampled before the first decision and held, and VREF is placed on a
* code from it. The sampler and the scaling are part of the stimulus, not of the IP.
Ecopy copy 0 sense 0 1
Ssample copy held sample 0 sampler
.model sampler sw vt=0.5 vh=0 ron=1 roff=1e15
Vsample sample 0 pwl(0 1 {tsample} 1 {tsample+10n} 0)
Chold held 0 1n
Vcode code_set 0 pwl(0 {code_start} {tstep} {code_start} {tstep+10n} {code_end})
Btarget vref_src 0 V = v(held) * (nfixed + v(code_set)) / (nfixed + 64)
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_fixed par_fixed 0 {nfixed}
Vpar_rsense par_rsense 0 {rsense}
Vpar_sample par_sample 0 {tsample}
Vpar_track par_track 0 {ttrack}
Vpar_step par_step 0 {tstep}
Vpar_untrack par_untrack 0 {tuntrack}
Vpar_start par_start 0 {code_start}

* SENSE PIN, OUTPUTS, DUT AND SAR
.include $ROOT/benches/whole_circuit.spice

.control
let t_done = -1
save v(done) v(sense) v(vref) v(upd) v(ph_amp) v(wup) v(wdn) v(vddd_src) v(par_fixed) v(par_rsense) v(par_sample)
+ v(par_track) v(par_step) v(par_untrack) v(par_start)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vout0) i(vout1) i(vout2) i(vout3)

* As in calibrate: XSPICE's truncation tolerance of 1 through the supplies' rise, 40 from the search on.
unset xtrtol
stop when time > $&tsearch_c
tran 20n $&tstop_c 0 20n
option trtol=40
set xtrtol=40
delete all
resume

let threshold = vecmax(v(vddd_src)) / 2
let fixed = v(par_fixed)[0]
let rsense = v(par_rsense)[0]
let t_track = v(par_track)[0]
let t_step = v(par_step)[0]
let t_untrack = v(par_untrack)[0]

* CODE AGAINST TIME
let code = 64 * (v(trim6) gt threshold) + 32 * (v(trim5) gt threshold) + 16 * (v(trim4) gt threshold)
+ + 8 * (v(trim3) gt threshold) + 4 * (v(trim2) gt threshold) + 2 * (v(trim1) gt threshold)
+ + (v(trim0) gt threshold)
let points = length(code)
meas tran t_done when v(done)=$&threshold rise=1

* CODE CHANGES IN TRACKING WHILE UPD IS LOW
let t_tracking = t_done + 0.5u
let change = code[1,points-1] ne code[0,points-2]
let upd_low = v(upd)[1,points-1] lt threshold
let tracking = time[1,points-1] gt t_tracking
let outside_changes = mean(change * upd_low * tracking) * (points - 1)
let t_held = v(par_sample)[0] - 0.1u
let held_code = -1
meas tran held_code find code at=$&t_held
let t_read = t_done + 0.5u
let start_code = -1
if t_done > 0
  meas tran start_code find code at=$&t_read
end
echo "start_code = $&start_code"
if held_code = 64 and start_code = v(par_start)[0] and t_done < t_track - 1u
  echo "outside_changes = $&outside_changes"

  * OUTPUTS DURING WINDOW TESTS
  * The level before the tests is read once the last decision's half unit has settled and before
  * the first window switches, two synchroniser clocks after TRACK rises. The target stays on the
  * held code until VREF steps.
  let t_ref_from = t_track + 1u
  let t_ref_to = t_track + 2.4u
  let t_quiet_from = t_track + 2.4u
  meas tran tests integ v(ph_amp) from=$&t_quiet_from to=$&t_step
  let tests = tests / 1u
  echo "tests_quiet = $&tests"
  meas tran quiet_changes integ code from=$&t_quiet_from to=$&t_step
  let quiet_changes = abs(quiet_changes / (t_step - t_quiet_from) - start_code)
  if tests > 1 and quiet_changes < 1e-6
    let quiet_pct = 0
    foreach out vout0 vout1 vout2 vout3
      meas tran before avg i($out) from=$&t_ref_from to=$&t_ref_to
      meas tran highest max i($out) from=$&t_quiet_from to=$&t_step
      meas tran lowest min i($out) from=$&t_quiet_from to=$&t_step
      foreach edge highest lowest
        let moved = 100 * abs($edge - before) / abs(before)
        if moved > quiet_pct
          let quiet_pct = moved
        end
      end
    end
    echo "quiet_pct = $&quiet_pct"
  else
    echo "no window tests ran before the step, or the code moved"
  end

  * OUTPUTS AFTER THE MAJOR CARRY
  let t_carry = -1
  meas tran t_carry when v(trim6)=$&threshold rise=1 from=$&t_step
  let t_next = -1
  let t_after = t_carry + 1u
  if t_carry > 0
    meas tran t_next when v(trim0)=$&threshold rise=1 from=$&t_after
  end
  let t_final_to = t_carry + 9u
  if t_carry > 0 and (t_next < 0 or t_next > t_final_to)
    let t_settled = t_carry + 2u
    let t_final_from = t_carry + 6u
    let settle_pct = 0
    foreach out vout0 vout1 vout2 vout3
      meas tran final avg i($out) from=$&t_final_from to=$&t_final_to
      meas tran early find i($out) at=$&t_settled
      let error = 100 * abs(early / final - 1)
      if error > settle_pct
        let settle_pct = error
      end
    end
    echo "settle_pct = $&settle_pct"
  else
    echo "no step from 63 to 64, or the next step came before the outputs were read"
  end

  * SENSED CURRENT AFTER TRACKING
  let t_end = time[points - 1]
  let t_from = t_end - 2.5u
  let t_to = t_end - 0.5u
  meas tran end_code find code at=$&t_to
  echo "end_code = $&end_code"
  meas tran v_sense avg v(sense) from=$&t_from to=$&t_to
  meas tran v_ref avg v(vref) from=$&t_from to=$&t_to
  meas tran window_up max v(wup) from=$&t_from to=$&t_to
  meas tran window_down max v(wdn) from=$&t_from to=$&t_to
  if window_up < threshold and window_down < threshold
    let sense_current = v_sense / rsense
    let lsb = sense_current / (fixed + end_code)
    let follow_lsb = abs(sense_current - v_ref / rsense) / lsb
    echo "follow_lsb = $&follow_lsb"
  else
    echo "the window was still on when SENSE was read"
  end
else
  echo "code 64 was not held at the sample, the start-up did not end on the start code, or DONE came late"
end
.endc

.end

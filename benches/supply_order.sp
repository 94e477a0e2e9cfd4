lavbiascal supplies in either order and VDDD lost after DONE, whole circuit

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param vref=0.6 rsense=60k
.param tstart=1u tramp=10u
.param tdon=16u tdramp=2u
.param tdoff=58u tdfall=5u
.param tclk=1u
.csparam t_fall={tdoff} t_gone={tdoff+tdfall}
.csparam t_up={tdon+tdramp+2u}

* SUPPLIES
* VDDA comes up first with VDDD absent, VDDD follows at tdon and is lost again at tdoff,
* after DONE. EN is tied to VDDD, as the logic that drives it shares that supply.
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 pwl(0 0 {tdon} 0 {tdon+tdramp} {vddd} {tdoff} {vddd} {tdoff+tdfall} 0)
Rddd vddd_src vddd 1
Cddd vddd 0 100n

* CONTROLS
Vclk clk_src 0 pulse(0 {vddd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_src clk 100
Ren vddd en 1k
Vref vref_src 0 {vref}
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_target par_target 0 {vref/rsense}
Vpar_on par_on 0 {tdon+tdramp}
Vpar_off par_off 0 {tdoff}
Vpar_vddd par_vddd 0 {vddd}

* SENSE PIN, OUTPUTS, DUT AND SAR
.include $ROOT/benches/whole_circuit.spice

.control
let t_done = -1
save v(done) v(par_target) v(par_on) v(par_off) v(par_vddd) i(vout0) i(vout1) i(vout2) i(vout3)
+ v(xdut.t_h6) v(xdut.t_h5) v(xdut.t_h4) v(xdut.t_h3) v(xdut.t_h2) v(xdut.t_h1) v(xdut.t_h0) v(xdut.half_h)
* SUPPLIES UP AT TRTOL 1
* XSPICE cuts trtol to 1 whenever a code model is loaded, and the supplies' rise keeps that: with
* the simulator's own 7 there, typ stopped with a timestep too small as VDDD rose. The search
* and the hold run at 7.
unset xtrtol
stop when time > $&t_up
tran 20n 71u 0 20n
delete all
option trtol=7
set xtrtol=7
stop when time > $&t_fall
resume

* VDDD FALL AT TRTOL 1
* As VDDD falls, HOLD_H clears the level shifters and EN_H swings rail to rail within a
* nanosecond. At ss and -40 C a 20 ns step across that edge left a NaN in the Newton iterate, and no
* shorter step recovered from it. The fall and the microsecond after it therefore run at trtol 1,
* which shortens the steps as HOLD_H starts to move.
let t_settled = t_gone + 1u
delete all
option trtol=1
unset xtrtol
stop when time > $&t_settled
resume
delete all
option trtol=7
set xtrtol=7
resume

let threshold = v(par_vddd)[0] / 2
let t_on = v(par_on)[0]
let t_off = v(par_off)[0]
let outputs = abs(i(vout0)) + abs(i(vout1)) + abs(i(vout2)) + abs(i(vout3))
let trim_high = abs(v(xdut.t_h6))
foreach bit t_h5 t_h4 t_h3 t_h2 t_h1 t_h0 half_h
  let trim_high = (trim_high + abs(v(xdut.$bit)) + abs(trim_high - abs(v(xdut.$bit)))) / 2
end

* VDDA FIRST, VDDD ABSENT
* Windows start 2 us after VDDA is up and 4 us after VDDD is gone.
* A run that stopped early gives no figure for a window it never reached.
let t_last = time[length(time) - 1]
let t_from = 13u
let t_to = 16u
if t_last > t_to
  meas tran off_first_a max outputs from=$&t_from to=$&t_to
  meas tran trim_first_v max trim_high from=$&t_from to=$&t_to
  let off_first_ua = 1e6 * off_first_a
  echo "off_first_ua = $&off_first_ua"
  echo "trim_first_v = $&trim_first_v"
end

* SEARCH ONCE VDDD IS UP
meas tran t_done when v(done)=$&threshold rise=1
if t_done > t_on and t_done < t_off - 4u
  let done_us = (t_done - t_on) * 1e6
  echo "done_us = $&done_us"
  let target = v(par_target)[0]
  let t_read = t_done + 1u
  let t_read_end = t_off - 1u
  let err_pct = 0
  foreach out vout0 vout1 vout2 vout3
    meas tran current avg i($out) from=$&t_read to=$&t_read_end
    let err = 100 * abs(-current / target - 1)
    if err > err_pct
      let err_pct = err
    end
  end
  echo "err_pct = $&err_pct"
else
  echo "DONE never rose after VDDD came up, or too late to read the outputs"
end

* VDDD LOST AFTER DONE
let t_lost = t_gone + 4u
let t_end = t_gone + 7u
if t_last > t_end
  meas tran off_lost_a max outputs from=$&t_lost to=$&t_end
  meas tran trim_lost_v max trim_high from=$&t_lost to=$&t_end
  let off_lost_ua = 1e6 * off_lost_a
  echo "off_lost_ua = $&off_lost_ua"
  echo "trim_lost_v = $&trim_lost_v"
else
  echo "the run ended before VDDD was gone"
end
.endc

.end

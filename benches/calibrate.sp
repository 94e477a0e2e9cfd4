lavbiascal calibration at start-up, whole circuit

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param vref=0.6 rsense=60k
* fixed units of the trim DAC, for the LSB at SENSE
.param nfixed=85
.param tramp=10u tstart=1u
.param tclk=1u
* long enough to read the outputs after a DONE at the 40 us limit
.param tstop={tstart + tramp*2.7/vdd + 47u}
.csparam tstop_c={tstop}
.csparam half_c={vddd/2}
* the search starts after CORE_OK's synchroniser and hold clocks
.csparam tsearch_c={tstart + tramp + 5u}

* SUPPLIES
* Every supply and EN start at 0 V, so the operating point is the unpowered circuit and no latch
* is left at its metastable point. VDDD and EN are up well before VDDA starts.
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
Vref vref_src 0 {vref}
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_target par_target 0 {vref/rsense}
Vpar_fixed par_fixed 0 {nfixed}
Vpar_rsense par_rsense 0 {rsense}
Vpar_cross par_cross 0 {tstart+tramp*2.7/vdd}

* SENSE PIN, OUTPUTS, DUT AND SAR
.include $ROOT/benches/whole_circuit.spice

.control
let t_done = -1
save v(done) v(sense) v(vddd_src) v(par_target) v(par_cross) v(par_fixed) v(par_rsense) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vout0) i(vout1) i(vout2) i(vout3) v(core_ok) v(vdda)
* XSPICE cuts trtol to 1 whenever a code model is loaded, and the start-up keeps that: with 7
* and with 40 there, mismatch samples at slow stopped with a timestep too small in the VDDA
* ramp, the PSP devices' Newton iterates running away. From the search on, 14 leaves the code,
* the error and DONE unchanged and saves iterations. 40 saved more, but with the sense window
* in the circuit typ sample 3 stopped with a timestep too small at a latch edge at 30 us, and
* at 20 slow sample 4 did so at 42 us; both finish at 14. With reltol at 1e-4 it still allows
* less truncation error than the simulator's defaults (7 with reltol 1e-3).
* The step stays at 20 ns: with 10 ns the same sample stopped later, and with 50 ns or more
* the run stops in the VDDA ramp.
unset xtrtol
stop when time > $&tsearch_c
tran 20n $&tstop_c 0 20n
option trtol=14
set xtrtol=14

* The run ends 6.5 us after DONE, once the outputs are read.
delete all
stop when v(done) > $&half_c
resume
let t_end = time[length(time) - 1] + 6.5u
if t_end < tstop_c
  delete all
  stop when time > $&t_end
  resume
end
wrdata calibrate.dat v(vdda) v(sense) v(done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* START-UP TIME FROM THE STIMULUS
let threshold = vecmax(v(vddd_src)) / 2
let t_cross = v(par_cross)[0]
meas tran t_done when v(done)=$&threshold rise=1
let t_last = time[length(time) - 1]
if t_done > 0 and t_done < t_last - 6u
  let done_us = (t_done - t_cross) * 1e6
  echo "done_us = $&done_us"

  * TRIM WORD
  let t_read = t_done + 0.5u
  let code = 0
  let weight = 64
  foreach bit trim6 trim5 trim4 trim3 trim2 trim1 trim0
    meas tran level find v($bit) at=$&t_read
    if level > threshold
      let code = code + weight
    end
    let weight = weight / 2
  end
  echo "code = $&code"

  * OUTPUT ERROR AFTER TRIM
  let target = v(par_target)[0]
  let t_from = t_done + 2u
  let t_to = t_done + 6u
  let err_pct = 0
  foreach out vout0 vout1 vout2 vout3
    meas tran current avg i($out) from=$&t_from to=$&t_to
    let err = 100 * abs(-current / target - 1)
    echo "err_$out = $&err"
    if err > err_pct
      let err_pct = err
    end
  end
  echo "err_pct = $&err_pct"
  meas tran v_sense avg v(sense) from=$&t_from to=$&t_to
  echo "sense_v = $&v_sense"
  let sense_current = v_sense / v(par_rsense)[0]
  let lsb = sense_current / (v(par_fixed)[0] + code)
  let sense_lsb = abs(sense_current - target) / lsb
  echo "sense_lsb = $&sense_lsb"
else
  echo "DONE never rose, or too late to read the outputs"
end
.endc

.end

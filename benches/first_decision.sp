lavbiascal first decisions with the target next to a threshold, whole circuit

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
* trial code next to the target, and the target's distance above it in codes
.param threshold=64 offset=1.2
* settled at code 64 by tsample, VDDA lost from tdrop, back from trestart
.param tsample={tstart + tramp + 12u} tdrop={tsample + 1u} trestart={tdrop + 9u}
.param tcross={trestart + tramp*2.7/vdd}
.param tstop={tcross + 43u}
.csparam tstop_c={tstop}
.csparam half_c={vddd/2}
.csparam tsearch_c={trestart + tramp + 5u}

* SUPPLIES
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd} {tdrop} {vdd} {tdrop+2u} 0
+ {trestart} 0 {trestart+tramp} {vdd})
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 pwl(0 0 {tstart/2} {vddd})
Rddd vddd_src vddd 1
Cddd vddd 0 100n

* CONTROLS
* The clock starts with the second ramp. Until then the SAR stays in reset and holds code 64.
Vclk clk_src 0 pulse(0 {vddd} {trestart + tclk/2} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_src clk 100
Ven en_src 0 pwl(0 0 {tstart/2} {vddd})
Ren en_src en 1k

* TARGET
* SENSE settled at code 64 is sampled at tsample and held, and VREF is placed offset codes
* above the threshold from it. The sampler is part of the stimulus, not of the IP.
Ecopy copy 0 sense 0 1
Ssample copy held sample 0 sampler
.model sampler sw vt=0.5 vh=0 ron=1 roff=1e15
Vsample sample 0 pwl(0 1 {tsample} 1 {tsample+10n} 0)
Chold held 0 1n
Etarget vref_src 0 held 0 {(nfixed + threshold + offset)/(nfixed + 64)}
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_fixed par_fixed 0 {nfixed}
Vpar_rsense par_rsense 0 {rsense}
Vpar_sample par_sample 0 {tsample}
Vpar_restart par_restart 0 {trestart}

* SENSE PIN, OUTPUTS, DUT AND SAR
.include $ROOT/benches/whole_circuit.spice

.control
let t_done = -1
let t_amp = -1
save v(done) v(sense) v(held) v(vref_src) v(vddd_src) v(par_fixed) v(par_rsense) v(par_sample) v(par_restart)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ph_amp)

* XSPICE cuts trtol to 1 whenever a code model is loaded. This bench keeps the simulator's 7
* through each VDDA ramp, where it has run at every corner, and takes 40 in the search, as calibrate does. The first ramp runs without clock edges, and larger steps stop on
* a timestep too small at CORE_OK's trip there, so the step stays at 20 ns.
set xtrtol=7
stop when time > $&tsearch_c
tran 20n $&tstop_c 0 20n
option trtol=40
set xtrtol=40

* The run ends 3.5 us after DONE, once SENSE is read.
delete all
stop when v(done) > $&half_c
resume
let t_end = time[length(time) - 1] + 3.5u
if t_end < tstop_c
  delete all
  stop when time > $&t_end
  resume
end

let threshold = vecmax(v(vddd_src)) / 2
let fixed = v(par_fixed)[0]
let t_sample = v(par_sample)[0]
let t_restart = v(par_restart)[0]

* HELD CODE AND SETTLED SENSE
let t_held = t_sample - 0.1u
let held_code = 0
let weight = 64
foreach bit trim6 trim5 trim4 trim3 trim2 trim1 trim0
  meas tran level find v($bit) at=$&t_held
  if level > threshold
    let held_code = held_code + weight
  end
  let weight = weight / 2
end
echo "held_code = $&held_code"
meas tran v_mid find v(held) at=$&t_restart
meas tran vref_set find v(vref_src) at=$&t_restart
let lsb_v = v_mid / (fixed + 64)
echo "vref_v = $&vref_set"

* SENSE AT THE FIRST DECISION
meas tran t_amp when v(ph_amp)=$&threshold rise=1 from=$&t_restart
meas tran t_done when v(done)=$&threshold rise=1
let t_last = time[length(time) - 1]
if held_code = 64 and t_amp > 0 and t_done > 0 and t_done < t_last - 3u
  meas tran v_first find v(sense) at=$&t_amp
  let first_error_lsb = abs(v_first - v_mid) / lsb_v
  echo "first_error_lsb = $&first_error_lsb"

  * FINAL CODE AND SENSED CURRENT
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
  let t_from = t_done + 2u
  let t_to = t_done + 3u
  meas tran v_sense avg v(sense) from=$&t_from to=$&t_to
  let rsense = v(par_rsense)[0]
  let sense_current = v_sense / rsense
  let target = vref_set / rsense
  let lsb = sense_current / (fixed + code)
  let sense_lsb = abs(sense_current - target) / lsb
  echo "sense_lsb = $&sense_lsb"
else
  echo "code 64 was not held, or the first decision or DONE never came, or DONE came too late"
end
.endc

.end

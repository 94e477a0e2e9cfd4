lavbiascal search repeated after a loss of VDDA, whole circuit

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param vref=0.6 rsense=60k
.param tramp=10u tstart=1u tdrop=42u trestart=51u
.param tclk=1u
.csparam tsearch_c={tstart + tramp + 5u}
.csparam tdrop_c={tdrop}
.csparam tsearch2_c={trestart + tramp + 5u}

* SUPPLIES
* Every supply and EN start at 0 V, so the operating point is the unpowered circuit.
* VDDA is lost for 7 us after the first DONE while VDDD, CLK and EN stay up.
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd} {tdrop} {vdd} {tdrop+2u} 0
+ {trestart} 0 {trestart+tramp} {vdd})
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
Vpar_cross par_cross 0 {trestart+tramp*2.7/vdd}
Vpar_drop par_drop 0 {tdrop}

* SENSE PIN, OUTPUTS, DUT AND SAR
.include $ROOT/benches/whole_circuit.spice

.control
let t_first = -1
let t_done = -1
save v(done) v(vddd_src) v(par_cross) v(par_drop) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* XSPICE cuts trtol to 1 whenever a code model is loaded. This bench keeps the simulator's 7
* through each VDDA ramp, where it has run, and takes 40 in each search, as calibrate does.
set xtrtol=7
stop when time > $&tsearch_c
tran 20n 92u 0 20n
option trtol=40
set xtrtol=40
delete all
stop when time > $&tdrop_c
resume
option trtol=7
set xtrtol=7
delete all
stop when time > $&tsearch2_c
resume
option trtol=40
set xtrtol=40
delete all
resume

* FIRST SEARCH, LOSS AND SECOND SEARCH
let threshold = vecmax(v(vddd_src)) / 2
let t_cross = v(par_cross)[0]
let t_drop = v(par_drop)[0]
meas tran t_first when v(done)=$&threshold rise=1
meas tran t_done when v(done)=$&threshold rise=2
if t_first > 0 and t_first < t_drop and t_done > t_cross
  let t_lost = t_drop + 5u
  meas tran done_lost find v(done) at=$&t_lost
  let cleared = 0
  if done_lost < threshold
    let cleared = 1
  end
  echo "cleared = $&cleared"
  let done_us = (t_done - t_cross) * 1e6
  echo "done_us = $&done_us"

  * TRIM WORDS OF BOTH SEARCHES
  let code_first = 0
  let code = 0
  let weight = 64
  let t_read_first = t_first + 0.5u
  let t_read = t_done + 0.5u
  foreach bit trim6 trim5 trim4 trim3 trim2 trim1 trim0
    meas tran level find v($bit) at=$&t_read_first
    if level > threshold
      let code_first = code_first + weight
    end
    meas tran level find v($bit) at=$&t_read
    if level > threshold
      let code = code + weight
    end
    let weight = weight / 2
  end
  echo "code_first = $&code_first"
  echo "code = $&code"
  let code_step = abs(code - code_first)
  echo "code_step = $&code_step"
else
  echo "the first search did not finish before VDDA was lost, or the second never did"
end
.endc

.end

lavbiascal supply currents

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param vref=0.6 rsense=60k
.param tclk=1u ten=2u
.csparam tsearch_c={ten + 10u}

* SUPPLIES
* Both supplies are settled before EN rises, so the run covers only the search.
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 1
Cddd vddd 0 100n

* CONTROLS
Vclk clk_src 0 pulse(0 {vddd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_src clk 100
Ven en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vddd})
Ren en_src en 1k
Vref vref_src 0 {vref}
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_en par_en 0 {ten}

* SENSE PIN, OUTPUTS, DUT AND SAR
* The SAR runs in Icarus with kit buffers at its outputs. As kit cells at
* transistor level it stops ngspice with a timestep too small at clock edges,
* so the VDDD figure here leaves the logic's own current out.
.include $ROOT/benches/whole_circuit.spice

.control
let t_done = -1
save v(done) v(core_ok) i(vdda) i(vddd) v(vddd_src) v(par_en)
* XSPICE cuts trtol to 1 whenever a code model is loaded. This bench keeps the simulator's 7
* while the core starts and takes 40 in the search, as calibrate does.
set xtrtol=7
stop when time > $&tsearch_c
tran 20n 48u 0 20n
option trtol=40
set xtrtol=40
delete all
resume

* SEARCH WINDOW
let threshold = v(vddd_src)[0] / 2
let t_en = v(par_en)[0]
meas tran t_done when v(done)=$&threshold rise=1
if t_done > 0
  let t_settled = t_done + 2u
  let t_end = t_done + 5u
  meas tran iddd_avg avg i(vddd) from=$&t_en to=$&t_done
  meas tran idda_avg avg i(vdda) from=$&t_settled to=$&t_end
  let iddd_analog_ua = -iddd_avg * 1e6
  let idda_ua = -idda_avg * 1e6
  echo "iddd_analog_ua = $&iddd_analog_ua"
  echo "idda_ua = $&idda_ua"
else
  echo "DONE never rose"
end
.endc

.end

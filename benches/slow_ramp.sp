lavbiascal search on a slow VDDA ramp, whole circuit

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param vref=0.6 rsense=60k
* fixed units of the trim DAC, for the LSB at SENSE
.param nfixed=85
.param vtop=3.6 tramp=1m tstart=1u
.param tclk=1u
* CORE_OK low resets the SAR and DONE parks it, and a clocked millisecond costs about thirty
* times as much as an idle one. The clock therefore runs from VDDA 2.25 V, under CORE_OK's
* lowest trip of 2.3 V, until 45 us after VDDA passes its highest trip of 2.65 V, by when
* DONE must have risen. A last rise of CORE_OK before the clock starts gives no figure.
.param von=2.25 voff=2.65
.param ton={tstart + tramp*von/vtop}
.param tdelay={floor(ton/tclk)*tclk + tclk/2}
.param clocks={ceil((tstart + tramp*voff/vtop + 45u - tdelay)/tclk)}
.param tstop={tstart + tramp + 4u}
.csparam tstart_c={tstart}
.csparam tramp_c={tramp}
.csparam tstop_c={tstop}
.csparam ton_c={tdelay}

* SUPPLIES
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vtop})
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 pwl(0 0 {tstart/2} {vddd})
Rddd vddd_src vddd 1
Cddd vddd 0 100n

* CONTROLS
Vclk clk_src 0 pulse(0 {vddd} {tdelay} 5n 5n {tclk/2-5n} {tclk} {clocks})
Rclk clk_src clk 100
Ven en_src 0 pwl(0 0 {tstart/2} {vddd})
Ren en_src en 1k
Vref vref_src 0 {vref}
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_target par_target 0 {vref/rsense}
Vpar_fixed par_fixed 0 {nfixed}
Vpar_rsense par_rsense 0 {rsense}

* SENSE PIN, OUTPUTS, DUT AND SAR
.include $ROOT/benches/whole_circuit.spice

.control
let t_done = -1
let t_ok = -1
save v(done) v(sense) v(vdda) v(vddd_src) v(core_ok) v(par_target) v(par_fixed) v(par_rsense)
+ v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* The core starts regeneratively near VDDA 1.6 V, VCLAMP rising by over a volt in about 3 us.
* With XSPICE's truncation tolerance at 7 and 500 ns steps, the run at typ accepted a point off
* that edge and stopped with a timestep too small. With the sense window in the circuit the
* run at typ stopped the same way at 681.1 us as CORE_OK rose, after the tolerance had gone
* back to 7 once the clock started, so 1 is kept for the whole ramp.
unset xtrtol
tran 20n $&tstop_c 0 500n
let threshold = vecmax(v(vddd_src)) / 2
let t_end = tstart_c + tramp_c

* LAST RISE OF CORE_OK
meas tran t_ok when v(core_ok)=$&threshold rise=last
meas tran t_done when v(done)=$&threshold rise=last
meas tran done_end find v(done) at=$&t_end
if t_ok < ton_c
  echo "CORE_OK never rose, or last rose before the clock started"
else
  meas tran trip_v find v(vdda) at=$&t_ok
  echo "trip_v = $&trip_v"
  if t_done > 0 and done_end > threshold
    meas tran search_v find v(vdda) at=$&t_done
    echo "search_v = $&search_v"

    * TRIM WORD AT THE END OF THE RAMP
    let code = 0
    let weight = 64
    foreach bit trim6 trim5 trim4 trim3 trim2 trim1 trim0
      meas tran level find v($bit) at=$&t_end
      if level > threshold
        let code = code + weight
      end
      let weight = weight / 2
    end
    echo "code = $&code"

    * SENSED CURRENT AT 3.6 V
    let t_from = t_end + 1u
    let t_to = t_end + 3u
    meas tran v_sense avg v(sense) from=$&t_from to=$&t_to
    let target = v(par_target)[0]
    let sense_current = v_sense / v(par_rsense)[0]
    let lsb = sense_current / (v(par_fixed)[0] + code)
    let sense_lsb = abs(sense_current - target) / lsb
    echo "sense_lsb = $&sense_lsb"
  else
    echo "DONE never rose, or fell before the end of the ramp"
  end
end
.endc

.end

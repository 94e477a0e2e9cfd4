lavbiascal output compliance at VDDA 2.7 V with the trim held, whole circuit

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param vref=0.6 rsense=60k
.param tramp=10u tstart=1u tstep=50u
.param tclk=1u

* SUPPLIES
* Every supply and EN start at 0 V, so the operating point is the unpowered circuit.
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} 2.7)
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
Vrecal recal_src 0 0
Rrecal recal_src recal 1k
Vref vref_src 0 {vref}
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_step par_step 0 {tstep}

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

* DUT
Xdut vdda vddd 0 en vref sense iout0 iout1 iout2 iout3
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half ph_rst ph_pre ph_amp ph_lat dec core_ok lavbiascal
Xsar clk en recal core_ok dec trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat vddd 0 sar_cosim

.control
let t_done = -1
save v(done) v(vddd_src) v(par_step) i(vout0) i(vout1) i(vout2) i(vout3)
* XSPICE cuts trtol to 1 whenever a code model is loaded; the simulator's own default is 7.
set xtrtol=7
tran 20n 58u 0 20n

* LEVELS AFTER THE SEARCH
let threshold = vecmax(v(vddd_src)) / 2
let t_step = v(par_step)[0]
meas tran t_done when v(done)=$&threshold rise=1
if t_done > 0 and t_done < t_step - 2u
  let t_nominal = t_step - 2u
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
else
  echo "DONE never rose, or too late for the compliance steps"
end
.endc

.end

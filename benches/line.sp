lavbiascal outputs against VDDA with the trim held, whole circuit

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $ROOT/benches/sar_cosim.spice
.include $ROOT/benches/sar_buffers.spice
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"]

* PARAMETERS
.param vref=0.6 rsense=60k
.param tramp=10u tstart=1u tstep=52u
.param tclk=1u

* SUPPLIES
* Every supply and EN start at 0 V, so the operating point is the unpowered circuit.
* The search runs at 2.7 V. With the trim held, VDDA then steps to 3.6 V and
* down to 2.45 V, just under the lowest rising trip of CORE_OK that the monitor
* bench finds, where a search on a slow ramp can end.
Vdda vdda_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} 2.7 {tstep} 2.7 {tstep+2u} 3.6
+ {tstep+24u} 3.6 {tstep+26u} 2.45)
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

* OUTPUTS AT 1.2 V
Vout0 iout0 0 1.2
Vout1 iout1 0 1.2
Vout2 iout2 0 1.2
Vout3 iout3 0 1.2

* DUT
Xdut vdda vddd 0 en vref sense iout0 iout1 iout2 iout3
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half ph_rst ph_pre ph_amp ph_lat dec core_ok lavbiascal
Xsar clk en recal core_ok dec trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat vddd 0 sar_cosim

.control
let t_done = -1
save v(done) v(core_ok) v(vddd_src) v(par_step) i(vout0) i(vout1) i(vout2) i(vout3)
* XSPICE cuts trtol to 1 whenever a code model is loaded; the simulator's own default is 7.
set xtrtol=7
tran 20n 100u 0 20n

* WINDOWS AT 2.7, 3.6 AND 2.45 V
* Each level is read from 18 us after its step, because the bias nodes take
* about 4 us to settle from a 0.9 V step of VDDA.
let threshold = vecmax(v(vddd_src)) / 2
let t_step = v(par_step)[0]
meas tran t_done when v(done)=$&threshold rise=1
if t_done > 0 and t_done < t_step - 4u
  let t_low = t_step - 4u
  let t_high = t_step + 20u
  let t_high_end = t_step + 24u
  let t_drop = t_step + 44u
  let t_drop_end = t_step + 48u
  meas tran ok_min min v(core_ok) from=$&t_low to=$&t_drop_end
  let dev_pct = 0
  let drop_pct = 0
  foreach out vout0 vout1 vout2 vout3
    meas tran i_low avg i($out) from=$&t_low to=$&t_step
    meas tran i_high avg i($out) from=$&t_high to=$&t_high_end
    meas tran i_drop avg i($out) from=$&t_drop to=$&t_drop_end
    let dev = 100 * abs(i_high / i_low - 1)
    let drop = 100 * abs(i_drop / i_high - 1)
    echo "dev_$out = $&dev"
    if dev > dev_pct
      let dev_pct = dev
    end
    if drop > drop_pct
      let drop_pct = drop
    end
  end
  echo "dev_pct = $&dev_pct"
  if ok_min > threshold
    echo "low_pct = $&drop_pct"
  else
    echo "CORE_OK fell at 2.45 V, so the trim was not held"
  end
else
  echo "DONE never rose, or too late for the line step"
end
.endc

.end

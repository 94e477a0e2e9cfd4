lavbiascal VDDD current with the SAR at transistor level

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $LOGIC

* PARAMETERS
.param vref=0.6 rsense=60k
.param tclk=1u ten=2u
.csparam half_c={vddd/2}
.csparam tstop_c=48u

* SUPPLIES
* The logic draws VDDD through its own meter, so its share is read apart from the comparator's.
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Cdda vdda 0 100n
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 1
Cddd vddd 0 100n
Vlogic vddd vddd_logic 0

* CONTROLS
Vclk clk_src 0 pulse(0 {vddd} {tclk/2} 5n 5n {tclk/2-5n} {tclk})
Rclk clk_src clk 100
Ven en_src 0 pwl(0 0 {ten} 0 {ten+5n} {vddd})
Ren en_src en 1k
Vrecal recal_src 0 0
Rrecal recal_src recal 1k
Vref vref_src 0 {vref}
Rref vref_src vref 500

* PARAMETER PROBES
Vpar_en par_en 0 {ten}

* SENSE PIN AND OUTPUTS
Rsense sense 0 {rsense}
Csense sense 0 5p
Vout0 iout0 0 1.2
Vout1 iout1 0 1.2
Vout2 iout2 0 1.2
Vout3 iout3 0 1.2

* DUT
Xdut vdda vddd 0 en vref sense iout0 iout1 iout2 iout3
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half ph_rst ph_pre ph_amp ph_lat dec core_ok lavbiascal
Xlogic clk en recal core_ok dec trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat vddd_logic 0 trim_logic

.control
let t_done = -1
save v(done) v(dec) v(core_ok) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half)
+ i(vddd) i(vlogic) v(vddd_src) v(par_en)
* The run ends 0.5 us after DONE, once the code is read.
stop when v(done) > $&half_c
tran 20n $&tstop_c 0 20n
let t_end = time[length(time) - 1] + 0.5u
if t_end < tstop_c
  delete all
  stop when time > $&t_end
  resume
end
wrdata decisions.dat v(dec) v(core_ok)

* SEARCH WINDOW
let threshold = v(vddd_src)[0] / 2
let t_en = v(par_en)[0]
meas tran t_done when v(done)=$&threshold rise=1
if t_done > 0
  meas tran iddd_avg avg i(vddd) from=$&t_en to=$&t_done
  meas tran logic_avg avg i(vlogic) from=$&t_en to=$&t_done
  let iddd_ua = -iddd_avg * 1e6
  let logic_ua = logic_avg * 1e6
  let done_us = (t_done - t_en) * 1e6
  echo "iddd_ua = $&iddd_ua"
  echo "logic_ua = $&logic_ua"
  echo "done_us = $&done_us"

  * TRIM WORD
  let t_read = t_done + 0.4u
  let code = 0
  let weight = 64
  foreach bit trim6 trim5 trim4 trim3 trim2 trim1 trim0
    meas tran level find v($bit) at=$&t_read
    if level > threshold
      let code = code + weight
    end
    let weight = weight / 2
  end
  meas tran level find v(half) at=$&t_read
  let half_bit = 0
  if level > threshold
    let half_bit = 1
  end
  echo "code = $&code"
  echo "half = $&half_bit"
else
  echo "DONE never rose"
end
.endc

.end

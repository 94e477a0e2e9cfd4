lavbiascal VDDD current with the SAR at transistor level

* INCLUDE
.include $ROOT/circuits/lavbiascal.spice
.include $LOGIC

* PARAMETERS
.param vref=0.6 rsense=60k
.param tclk=1u ten=2u
.csparam half_c={vddd/2}
.csparam tsearch_c=48u tstop_c=80u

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
* UPD stays low, so no step lands and the tests repeat on the code found by the search.
Vtrack track_src 0 {vddd}
Rtrack track_src track 1k
Vupd upd_src 0 0
Rupd upd_src upd 1k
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
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 half ph_rst ph_pre ph_amp ph_lat dec core_ok wup wdn wide lavbiascal
Xlogic clk en recal core_ok dec track upd trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat wup wdn wide vddd_logic 0 trim_logic

.control
let t_done = -1
save v(done) v(dec) v(core_ok) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half)
+ v(ph_lat) i(vddd) i(vlogic) v(vddd_src) v(par_en)
* The run stops at DONE, or at tsearch_c without it, and then tracks for ten tests and a half.
stop when v(done) > $&half_c
stop when time > $&tsearch_c
tran 20n $&tstop_c 0 20n
let last = length(time) - 1
if v(done)[last] > half_c
  let t_end = time[last] + 31.5u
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
  let word = 64*(v(trim6) gt threshold) + 32*(v(trim5) gt threshold) + 16*(v(trim4) gt threshold)
  + + 8*(v(trim3) gt threshold) + 4*(v(trim2) gt threshold) + 2*(v(trim1) gt threshold) + (v(trim0) gt threshold)
  let t_read = t_done + 0.4u
  meas tran code find word at=$&t_read
  meas tran level find v(half) at=$&t_read
  let half_bit = 0
  if level > threshold
    let half_bit = 1
  end
  echo "code = $&code"
  echo "half = $&half_bit"

  * TRACKING WINDOW
  * The first test starts one clock after DONE and its decision is dropped, so the window
  * takes the nine whole tests that follow it.
  let t_track = t_done + 4u
  let t_track_end = t_done + 31u
  let t_track_read = t_done + 31.4u
  if time[length(time) - 1] > t_track_read
    meas tran iddd_track_avg avg i(vddd) from=$&t_track to=$&t_track_end
    meas tran logic_track_avg avg i(vlogic) from=$&t_track to=$&t_track_end
    let iddd_track_ua = -iddd_track_avg * 1e6
    let logic_track_ua = logic_track_avg * 1e6
    echo "iddd_track_ua = $&iddd_track_ua"
    echo "logic_track_ua = $&logic_track_ua"

    * Latch strobes that rise inside the window
    let latched = v(ph_lat) gt threshold
    let count = length(latched)
    let before = latched[0, count - 2]
    let after = latched[1, count - 1]
    let moment = time[1, count - 1]
    let rises = after * (1 - before) * (moment gt t_track) * (moment le t_track_end)
    let track_tests = floor(mean(rises) * length(rises) + 0.5)
    echo "track_tests = $&track_tests"

    meas tran track_code find word at=$&t_track_read
    echo "track_code = $&track_code"
  else
    echo "tracking ended before the window"
  end
else
  echo "DONE never rose"
end
.endc

.end

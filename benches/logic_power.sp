lavbiascal SAR as kit cells, VDDD current in the search and in tracking

* INCLUDE
.include $LOGIC
.include $DECISIONS

* PARAMETERS
.param tclk=1u ten=2u
.csparam half_c={vddd/2}
.csparam tsearch_c=48u tstop_c=80u

* SUPPLIES
* The level shifters' input stages draw VDDD beside the meter, as in the whole circuit.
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
Vtrack track_src 0 {vddd}
Rtrack track_src track 1k
Vupd upd_src 0 0
Rupd upd_src upd 1k
* DEC and CORE_OK replay the co-simulated run of the whole circuit at the same corner.
Rok ok_src core_ok 1k
Rdec dec_src dec 1k

* PARAMETER PROBES
Vpar_en par_en 0 {ten}

* LOADS
* Trim and window outputs drive the level shifters themselves. The phases drive the
* comparator's input inverters and its hold gate, about 5 fF each.
Xshift6 vddd vdda 0 0 trim6 t_h6 tb_h6 level_shifter
Xshift5 vddd vdda 0 0 trim5 t_h5 tb_h5 level_shifter
Xshift4 vddd vdda 0 0 trim4 t_h4 tb_h4 level_shifter
Xshift3 vddd vdda 0 0 trim3 t_h3 tb_h3 level_shifter
Xshift2 vddd vdda 0 0 trim2 t_h2 tb_h2 level_shifter
Xshift1 vddd vdda 0 0 trim1 t_h1 tb_h1 level_shifter
Xshift0 vddd vdda 0 0 trim0 t_h0 tb_h0 level_shifter
Xshift_half vddd vdda 0 0 half half_h halfb_h level_shifter
Xshift_wup vddd vdda 0 0 wup wup_h wupb_h level_shifter
Xshift_wdn vddd vdda 0 0 wdn wdn_h wdnb_h level_shifter
Xshift_wide vddd vdda 0 0 wide wide_h wideb_h level_shifter
Crst ph_rst 0 5f
Cpre ph_pre 0 5f
Camp ph_amp 0 5f
Clat ph_lat 0 5f

* DUT
Xlogic clk en recal core_ok dec track upd trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat wup wdn wide vddd_logic 0 trim_logic

.control
let t_done = -1
save v(done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(half)
+ v(ph_lat) i(vlogic) v(vddd_src) v(par_en)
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

* SEARCH WINDOW
let threshold = v(vddd_src)[0] / 2
let t_en = v(par_en)[0]
meas tran t_done when v(done)=$&threshold rise=1
if t_done > 0
  meas tran logic_avg avg i(vlogic) from=$&t_en to=$&t_done
  let logic_ua = logic_avg * 1e6
  let done_us = (t_done - t_en) * 1e6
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
    meas tran logic_track_avg avg i(vlogic) from=$&t_track to=$&t_track_end
    let logic_track_ua = logic_track_avg * 1e6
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

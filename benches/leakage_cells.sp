lavbiascal SAR held in reset, VDDD current

* INCLUDE
.include $LOGIC

* SUPPLY
Vddd vddd_src 0 {vddd}
Rddd vddd_src vddd 1
Cddd vddd 0 10n
Vlogic vddd vddd_logic 0

* CONTROLS
* EN and CORE_OK low hold every flip-flop in its reset state.
Vlow low_src 0 0
Rclk low_src clk 100
Ren low_src en 1k
Rrecal low_src recal 1k
Rok low_src core_ok 1k
Rdec low_src dec 1k
Rtrack low_src track 1k
Rupd low_src upd 1k

* DUT
Xlogic clk en recal core_ok dec track upd trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat wup wdn wide vddd_logic 0 trim_logic

.control
save i(vlogic)
tran 10n 2u 0 10n
meas tran logic_avg avg i(vlogic) from=1u to=2u
let leakage_na = logic_avg * 1e9
echo "leakage_na = $&leakage_na"
.endc

.end

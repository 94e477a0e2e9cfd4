* The whole circuit with its SAR, the sense pin and the outputs, as every whole-circuit bench
* has them. The deck gives the supplies, CLK, EN, VREF and the parameter rsense.

* RECAL
Vrecal recal_src 0 0
Rrecal recal_src recal 1k

* TRACKING
* Held low, so the IP behaves as without tracking, unless the deck drives them through 1 kOhm.
Rtrack track 0 1meg
Rupd upd 0 1meg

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
Xsar clk en recal core_ok dec track upd trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half done ph_rst ph_pre ph_amp ph_lat wup wdn wide vddd 0 sar_cosim

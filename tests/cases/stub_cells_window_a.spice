* Stand-in sense window: 0.5 of an 80 nA unit into SENSE with WUP_H, 0.75 out of it with
* WDN_H, 0.4 more with WIDE_H, and 5 pA into SENSE at all times. The current follows its
* controls through a 0.5 us lag.
.subckt sense_window VDDA VSS VBP VBPC WUP_H WUPB_H WDN_H WDNB_H WIDE_H WIDEB_H SENSE
.param unit=80n up=0.5 down=0.75 extra=0.4 lag=0.5u leak=5p
Bset set VSS V = (v(WUP_H) > v(VDDA)/2)*(up + extra*(v(WIDE_H) > v(VDDA)/2))
+ - (v(WDN_H) > v(VDDA)/2)*(down + extra*(v(WIDE_H) > v(VDDA)/2))
Rlag set follow 1meg
Clag follow VSS {lag/1meg}
Bwindow VDDA SENSE I = unit*v(follow) + leak
.ends

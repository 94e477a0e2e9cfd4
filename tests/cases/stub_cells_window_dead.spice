* Stand-in sense window that never moves SENSE: 5 pA into SENSE whatever its controls.
.subckt sense_window VDDA VSS VBP VBPC WUP_H WUPB_H WDN_H WDNB_H WIDE_H WIDEB_H SENSE
Bwindow VDDA SENSE I = 5p
.ends

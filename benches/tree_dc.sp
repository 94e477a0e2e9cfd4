lavbiascal mirror tree at DC, outputs against the sensed current and over their compliance

* SUPPLIES
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Ven en_src 0 {vdd}
Ren en_src en_h 1k

* BIAS CURRENT
XIB1 ibias_ref ibias_ref vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=10
XIB2 ibias ibias_ref vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=1
XRB ibias_ref 0 0 rppd w=0.5u l=43u b=9 m=1

* DAC MODEL
* 200 unit cells of the trim DAC's kind carry about 10 uA into IDAC.
Iref vbp 0 1u
XDD vbp vbp vdda vdda sg13_hv_pmos w=1u l=10u ng=1 m=20
Ibpc vbpc 0 0.5u
XDB vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=30u ng=1 m=1
XDM main vbp vdda vdda sg13_hv_pmos w=1u l=10u ng=1 m=200
XDMC idac vbpc main vdda sg13_hv_pmos w=2u l=2u ng=1 m=200
Cw_idac idac 0 50f                                          ; wire estimate

* SENSE PIN AND OUTPUTS
Rsense sense 0 60k
Csense sense 0 5p
Vout0 iout0 vout 0
Vout1 iout1 vout 0
Vout2 iout2 vout 0
Vout3 iout3 vout 0
Vlevel vout 0 1.2
Vpar_rsense par_rsense 0 60k

* DUT
Xdut vdda 0 idac ibias en_h iout0 iout1 iout2 iout3 sense mirror_tree

* ANALYSIS
* The calibration sets the sensed current, so each output's error is its ratio to it.
.control
op
let sense_current = v(sense) / v(par_rsense)
if sense_current > 1u
  let track_pct = 0
  foreach out vout0 vout1 vout2 vout3
    let ratio = -i($out) / sense_current
    let dev = 100 * (ratio - 1)
    echo "dev_$out = $&dev"
    if abs(dev) > track_pct
      let track_pct = abs(dev)
    end
  end
  echo "track_pct = $&track_pct"
else
  echo "SENSE carries no current"
end

* COMPLIANCE
* Every output sweeps 0.5 to 2.3 V together, against its own current at 1.2 V.
dc Vlevel 0.5 2.3 0.1
let sink0 = -i(vout0)
let sink1 = -i(vout1)
let sink2 = -i(vout2)
let sink3 = -i(vout3)
wrdata tree_compliance.dat sink0 sink1 sink2 sink3
let compliance_pct = 0
let measured = 1
foreach out vout0 vout1 vout2 vout3
  let current = -i($out)
  let nominal = current[7]
  if nominal > 1u
    let spread = 100 * (vecmax(current) - vecmin(current)) / nominal
    if spread > compliance_pct
      let compliance_pct = spread
    end
  else
    let measured = 0
  end
end
if measured = 1
  echo "compliance_pct = $&compliance_pct"
else
  echo "an output carries no current"
end
.endc

.end

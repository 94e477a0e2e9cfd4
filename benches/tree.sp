lavbiascal mirror tree step response, follower loop gain and output current

* PARAMETERS
.param t_up=4u t_down=12u

* SUPPLIES
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 1
Ven en_src 0 {vdd}
Ren en_src en_h 1k

* BIAS CURRENT
* IBIAS is a PMOS copy of VDDA across rppd, so it moves over the corners roughly as the core's does.
XIB1 ibias_ref ibias_ref vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=10
XIB2 ibias ibias_ref vdda vdda sg13_hv_pmos w=2u l=10u ng=1 m=1
XRB ibias_ref 0 0 rppd w=0.5u l=43u b=9 m=1

* DAC MODEL
* Unit cells of the trim DAC's kind. The main array carries 10 uA in 200 units and a
* 64-unit array of 3.2 uA (32 LSB) is steered between IDAC and a dump node.
Iref vbp 0 1u
XDD vbp vbp vdda vdda sg13_hv_pmos w=1u l=10u ng=1 m=20
Ibpc vbpc 0 0.5u
XDB vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=30u ng=1 m=1
XDM main vbp vdda vdda sg13_hv_pmos w=1u l=10u ng=1 m=200
XDMC dac vbpc main vdda sg13_hv_pmos w=2u l=2u ng=1 m=200
XDS step vbp vdda vdda sg13_hv_pmos w=1u l=10u ng=1 m=64
XDSC stepc vbpc step vdda sg13_hv_pmos w=2u l=2u ng=1 m=64
XSW1 dac sw stepc vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=8
XSW2 0 swb stepc vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=8
Vsw sw_src 0 pulse({vdd} 0 {t_up} 10n 10n {t_down-t_up} 1)
Vswb swb_src 0 pulse(0 {vdd} {t_up} 10n 10n {t_down-t_up} 1)
Rsw sw_src sw 1k
Rswb swb_src swb 1k
Vidac dac idac 0
Cw_idac idac 0 50f                                          ; wire estimate

* SENSE PIN AND OUTPUTS
* The 60 kOhm resistor is off chip, so it is a plain resistor that keeps its value at every corner.
Rsense sense 0 60k
Csense sense 0 5p
Vout0 iout0 0 1.2
Vout1 iout1 0 1.2
Vout2 iout2 0 1.2
Vout3 iout3 0 1.2

* DUT
Xdut vdda 0 idac ibias en_h iout0 iout1 iout2 iout3 sense mirror_tree

* LOOP BREAK
* Vinj forces the follower node LIFT. The loop gain is the ratio of the injected currents
* with IDAC free and with IDAC held at AC ground, less one.
Vinj inj 0 dc 0 ac 1
Cinj inj xdut.lift 1
Cbreak idac 0 1e-18

.control
save v(sense) i(vout0) i(vidac) v(idac) v(xdut.gate) v(xdut.casc) i(vinj) i(vdda)

* OPERATING POINT
op
let idac_v = v(idac)
let gate_v = v(xdut.gate)
let casc_v = v(xdut.casc)
echo "idac_v = $&idac_v"
echo "gate_v = $&gate_v"
echo "casc_v = $&casc_v"
* A transient fallback of the operating point would leave LIFT pinned by Cinj, so the loop
* gain is only judged from a DC solution that has SENSE near 0.6 V.
set solved = 0
if v(sense) > 0.5 and v(sense) < 0.7
  set solved = 1
end

* LOOP GAIN
ac dec 40 1k 1g
let open = i(vinj)
alter cbreak c=1
ac dec 40 1k 1g
let loop = ac1.open / i(vinj) - 1
let mag = abs(loop)
let phase = 180 / pi * cph(loop)
let margin = 180 + phase
let last = length(mag) - 1
if $solved = 1 and mag[0] > 1 and mag[last] < 1
  meas ac unity when mag=1 fall=1
  meas ac pm_deg find margin at=unity
end
alter cbreak c=1e-18
alter cinj c=1e-18

* STEP RESPONSE
* Steps at 4 and 12 us, each judged 2 us later against its settled end.
tran 5n 20u
meas tran sense_before avg v(sense) from=3.5u to=4u
meas tran sense_up find v(sense) at=6u
meas tran sense_high avg v(sense) from=11.5u to=12u
meas tran sense_down find v(sense) at=14u
meas tran sense_low avg v(sense) from=19.5u to=20u
meas tran out_before avg i(vout0) from=3.5u to=4u
meas tran out_up find i(vout0) at=6u
meas tran out_high avg i(vout0) from=11.5u to=12u
meas tran out_down find i(vout0) at=14u
meas tran out_low avg i(vout0) from=19.5u to=20u
meas tran idac_before avg i(vidac) from=3.5u to=4u
* The worst is built from all four errors, so a step that one of them misses gives no figure.
let sense_rise = 32 * abs(sense_up - sense_high) / abs(sense_high - sense_before)
let sense_fall = 32 * abs(sense_down - sense_low) / abs(sense_high - sense_low)
let out_rise = 32 * abs(out_up - out_high) / abs(out_high - out_before)
let out_fall = 32 * abs(out_down - out_low) / abs(out_high - out_low)
let sense_worst = (sense_rise + sense_fall + abs(sense_rise - sense_fall)) / 2
let out_worst = (out_rise + out_fall + abs(out_rise - out_fall)) / 2
let worst = (sense_worst + out_worst + abs(sense_worst - out_worst)) / 2
echo "settle_lsb = $&worst"

* OUTPUT CURRENT AT IDAC = 10 UA
let iout_ua = 10 * abs(out_before / idac_before)
echo "iout_ua = $&iout_ua"
.endc

.end

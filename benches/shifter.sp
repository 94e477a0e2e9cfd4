lavbiascal level shifter delay, hold and static current at VDDD 1.08 V and VDDA 3.6 V

* PARAMETERS
.param vddd_low=1.08 vdda_high=3.6

* SUPPLIES
* VDDD falls to 0 at 2 us, and HOLD_H rises after it as the supply monitor would raise it.
Vdda vdda_src 0 {vdda_high}
Rdda vdda_src vdda 1
Vddd vddd_src 0 pwl(0 {vddd_low} 2u {vddd_low} 2.1u 0)
Rddd vddd_src vddd 1
Vhold hold_src 0 pwl(0 0 2.5u 0 2.51u {vdda_high})
Rhold hold_src hold 1k

* INPUT
* IN rises at 0.2 us, falls at 0.7 us and rises again at 1.2 us, then stays high while VDDD is lost.
Vin in_src 0 pwl(0 0 0.2u 0 0.201u {vddd_low} 0.7u {vddd_low} 0.701u 0 1.2u 0 1.201u {vddd_low})
Rin in_src in 100

* LOADS
* Each output drives one binary weight of the DAC's switches, 64 gates of 1 um by 0.5 um.
XLO vdda out vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=64
XLB vdda outb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=64
Cw_out out 0 20f                                               ; wire estimate
Cw_outb outb 0 20f                                             ; wire estimate

* DUT
Xdut vddd vdda 0 hold in out outb level_shifter

.control
save v(in) v(out) v(outb) i(vdda)
tran 0.5n 3.5u

* DELAY
meas tran rise_s trig v(in) val=0.54 rise=1 targ v(out) val=1.8 rise=1
meas tran fall_s trig v(in) val=0.54 fall=1 targ v(out) val=1.8 fall=1
* The larger of the two, in one expression so that a missing edge gives no figure.
let delay_ns = 1e9 * (rise_s + fall_s + abs(rise_s - fall_s)) / 2
echo "delay_ns = $&delay_ns"

* STATIC CURRENT, OUTPUT HIGH AND LOW
meas tran idd_high avg i(vdda) from=0.6u to=0.7u
meas tran idd_low avg i(vdda) from=1.1u to=1.2u
let static_na = 1e9 * abs(idd_high)
if abs(idd_low) > abs(idd_high)
  let static_na = 1e9 * abs(idd_low)
end
echo "static_na = $&static_na"

* HOLD
meas tran out_held find v(out) at=3.4u
meas tran outb_held find v(outb) at=3.4u
meas tran out_before find v(out) at=1.9u
let hold_ok = 0
if out_before > 3.2 and out_held < 0.4 and outb_held > 3.2
  let hold_ok = 1
end
echo "hold_ok = $&hold_ok"
.endc

.end

core start-up on a slow VDDA ramp

* PARAMETERS
.param tramp=1m tstop=1.15m
.csparam vdda_set={vdd}
.csparam tramp_c={tramp}
.csparam tstop_c={tstop}

* SOURCES
* EN_H follows VDDA through the shifter's output resistance, so the core is enabled from 0 V.
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Ren vdda en 10k
Renb enb 0 10k
Rhi vdda hi 1k
Rlo lo 0 1k

* DUT
Xcore vdda 0 en enb vbp vbpc ibias icore vclamp core
Xmon vdda vddd 0 icore core_ok hold supply_monitor
Xdac vdda 0 vbp vbpc hi lo lo lo lo lo lo lo hi hi hi hi hi hi lo hi idac trim_dac

* LOADS
Vidac idac idl 0
XLR idl idl 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Vibias ibias ibl 0
XLB ibl ibl 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLC 0 vclamp 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=2
XLO okl core_ok vddd vddd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XLN okl core_ok 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XLH 0 hold 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=9

* ANALYSIS
* The ratio is taken where the stimulus crosses 2.7 V. At the slow corner the ramp ends at 2.7 V,
* so 2.65 V is used there.
.control
save i(vibias) v(vdda)
* The step is held to 0.25 us. Near CORE_OK's trip the monitor's PSP devices stop the run with a
* timestep too small at some corners for other bounds (1 us at ff and -40 C, 0.5 us at ss, -40 C
* with bcs passives, 0.2 us at typ), while 0.1 and 0.25 us run at the seven corners tried.
tran 1u $&tstop_c 0 0.25u uic
let vcheck = 2.7
if vdda_set < 2.75
  let vcheck = 2.65
end
let tcheck = tramp_c*vcheck/vdda_set
let wstart = tstop_c - 20u
meas tran icheck find i(vibias) at=$&tcheck
meas tran ifinal avg i(vibias) from=$&wstart to=$&tstop_c
let i_ratio = icheck/ifinal
echo "i_ratio = $&i_ratio"
echo "check_v = $&vcheck"
.endc

.end

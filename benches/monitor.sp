supply monitor trip points

* PARAMETERS
.param tramp=200u
.csparam vdda_set={vdd}
.csparam vddd_set={vddd}

* SOURCES
* Set A ramps VDDA with VDDD up, set B ramps VDDD with VDDA up. Every source starts at 0 V,
* so the run starts from uic without an operating point.
Vdda_a vdda_a 0 pwl(0 0 {tramp} {vdd})
Vddd_a vddd_a 0 pwl(0 0 10u {vddd})
Vdda_b vdda_b 0 pwl(0 0 10u {vdd})
Vddd_b vddd_b 0 pwl(0 0 20u 0 {tramp+20u} {vddd})
Ren_a vdda_a en_a 10k
Ren_b vdda_b en_b 10k
Renb_a enb_a 0 10k
Renb_b enb_b 0 10k

* DUT
Xcore_a vdda_a 0 en_a enb_a vbp_a vbpc_a ibias_a icore_a vclamp_a core
Xmon_a vdda_a vddd_a 0 icore_a ok_a hold_a supply_monitor
Xcore_b vdda_b 0 en_b enb_b vbp_b vbpc_b ibias_b icore_b vclamp_b core
Xmon_b vdda_b vddd_b 0 icore_b ok_b hold_b supply_monitor

* LOADS
* IBIAS into the tree's follower diode, VCLAMP onto two pass gates, CORE_OK into a logic input,
* HOLD_H onto nine shifters' hold gates.
XLB_a ibias_a ibias_a 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLB_b ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLC_a 0 vclamp_a 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=2
XLC_b 0 vclamp_b 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=2
XLOP_a okl_a ok_a vddd_a vddd_a sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XLON_a okl_a ok_a 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XLOP_b okl_b ok_b vddd_b vddd_b sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XLON_b okl_b ok_b 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XLH_a 0 hold_a 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=9
XLH_b 0 hold_b 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=9

* ANALYSIS
.control
save v(vdda_a) v(ok_a) v(vddd_b) v(ok_b) v(hold_b)
tran 0.2u 240u uic
let half = vddd_set/2
let hold_mid = vdda_set/2
if vecmax(v(ok_a)) > half
  meas tran trip_v find v(vdda_a) when v(ok_a)=$&half rise=1
  echo "trip_v = $&trip_v"
end
if vecmax(v(ok_b)) > half
  meas tran vddd_trip_v find v(vddd_b) when v(ok_b)=$&half rise=1
  echo "vddd_trip_v = $&vddd_trip_v"
end
if vecmin(v(hold_b)) < hold_mid
  meas tran hold_v find v(vddd_b) when v(hold_b)=$&hold_mid fall=1
  echo "hold_v = $&hold_v"
end
.endc

.end

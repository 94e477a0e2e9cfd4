core and trim DAC at the operating point

* PARAMETERS
.param nfixed=85 tcode=150u tinj=250u tstop=350u
.param delta=20n
.csparam nfixed_c={nfixed}
.csparam delta_c={delta}
.csparam tcode_c={tcode}
.csparam tinj_c={tinj}
.csparam tstop_c={tstop}

* SOURCES
Vdda_core vdda_core 0 pwl(0 0 10u {vdd})
Vdda_dac vdda_dac 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Ren vdda_core en 10k
Renb enb 0 10k

* The word steps from code 0 to 127 at tcode, through the drivers' output resistance.
Vcode on 0 pwl(0 0 10u 0 {tcode} 0 {tcode+10n} {vdd})
Vcodeb off 0 pwl(0 0 10u {vdd} {tcode} {vdd} {tcode+10n} 0)
Rt6 on t6 1k
Rt5 on t5 1k
Rt4 on t4 1k
Rt3 on t3 1k
Rt2 on t2 1k
Rt1 on t1 1k
Rt0 on t0 1k
Rb6 off b6 1k
Rb5 off b5 1k
Rb4 off b4 1k
Rb3 off b3 1k
Rb2 off b2 1k
Rb1 off b1 1k
Rb0 off b0 1k
Rhalf half 0 1k
Rhalfb vdda_dac halfb 1k

* Loop-gain probe: a current step delta into the diode node n1 of the beta multiplier at tinj.
Iinj 0 xcore.n1 pwl(0 0 {tinj} 0 {tinj+1u} {delta})

* DUT
Xcore vdda_core 0 en enb vbp vbpc ibias icore vclamp core
Xmon vdda_core vddd 0 icore core_ok hold supply_monitor
Xdac vdda_dac 0 vbp vbpc t6 t5 t4 t3 t2 t1 t0 b6 b5 b4 b3 b2 b1 b0 half halfb idac trim_dac

* LOADS
* IDAC into the tree's root diode, near 1 V at 10 uA; IBIAS into the follower's bias diode.
Vidac idac idl 0
XLR idl idl 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Vibias ibias ibl 0
XLB ibl ibl 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
XLC 0 vclamp 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=2
XLO okl core_ok vddd vddd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XLN okl core_ok 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1

* ANALYSIS
* iunit_na is the average unit from the IDAC step between codes 0 and 127.
* loop_gain: with delta injected into n1, MN1 carries the mirror's change plus delta, so
* T = dI_MP1 / (dI_MP1 + delta); dI_MP1 is the IBIAS change scaled by the 12:15 mirror ratio.
.control
save i(vidac) i(vibias) i(vdda_core) v(idac) v(vclamp)
tran 0.2u $&tstop_c uic
let w0 = tcode_c - 20u
let w1 = tinj_c - 20u
let w2 = tstop_c - 20u
meas tran idac0 avg i(vidac) from=$&w0 to=$&tcode_c
meas tran idac127 avg i(vidac) from=$&w1 to=$&tinj_c
meas tran ib0 avg i(vibias) from=$&w1 to=$&tinj_c
meas tran ib1 avg i(vibias) from=$&w2 to=$&tstop_c
meas tran idd avg i(vdda_core) from=$&w0 to=$&tcode_c
meas tran vidac avg v(idac) from=$&w1 to=$&tinj_c
meas tran vcl avg v(vclamp) from=$&w0 to=$&tcode_c
let iunit = (idac127 - idac0)/127
let iunit_na = 1e9*iunit
let code_10ua = 10u/iunit - nfixed_c
let dmirror = (ib1 - ib0)*12/15
let loop_gain = abs(dmirror/(dmirror + delta_c))
let idd_core_ua = -1e6*idd
let ibias_ua = 1e6*ib0
let vclamp_v = vcl
let vidac_v = vidac
echo "iunit_na = $&iunit_na"
echo "code_10ua = $&code_10ua"
* A probe that misses n1 moves nothing and would read a loop gain of 0, so a mirror change
* under 1% of delta gives no figure.
if dmirror > 0.01*delta_c
  echo "loop_gain = $&loop_gain"
end
echo "idd_core_ua = $&idd_core_ua"
echo "ibias_ua = $&ibias_ua"
echo "vclamp_v = $&vclamp_v"
echo "vidac_v = $&vidac_v"
.endc

.end

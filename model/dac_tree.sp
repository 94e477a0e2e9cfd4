lavbiascal model fit: core, trim DAC and mirror tree at the operating point

* PARAMETERS
* draws.spice sets draws, the number of mismatch draws of this run (1 at the nominal corner),
* and seed. The header of a run of draws has no seed of its own, because mc_source would read it
* again and repeat the first draw.
.include draws.spice
.csparam draws_c={draws}
.csparam seed_c={seed}
.param rsense=60k
.csparam rsense_c={rsense}

* SUPPLY AND ENABLE
Vdda vdda 0 {vdd}
Ren vdda en_h 10k
Renb enb_h 0 10k

* CODE 64
* Every leg's mirror carries its current whether it is steered to IDAC or to the dump, so one
* operating point gives every weight. Code 64 lets IDAC check the sum of the probes.
Vt6 t6 0 {vdd}
Vb6 b6 0 0
Vtl tl 0 0
Vbl bl 0 {vdd}
Rt6 t6 t_h6 1k
Rb6 b6 tb_h6 1k
Rt5 tl t_h5 1k
Rt4 tl t_h4 1k
Rt3 tl t_h3 1k
Rt2 tl t_h2 1k
Rt1 tl t_h1 1k
Rt0 tl t_h0 1k
Rth tl half_h 1k
Rb5 bl tb_h5 1k
Rb4 bl tb_h4 1k
Rb3 bl tb_h3 1k
Rb2 bl tb_h2 1k
Rb1 bl tb_h1 1k
Rb0 bl tb_h0 1k
Rbh bl halfb_h 1k

* DUT
Xcore vdda 0 en_h enb_h vbp vbpc ibias icore vclamp core
Xdac vdda 0 vbp vbpc t_h6 t_h5 t_h4 t_h3 t_h2 t_h1 t_h0
+ tb_h6 tb_h5 tb_h4 tb_h3 tb_h2 tb_h1 tb_h0 half_h halfb_h idac_dac trim_dac
Vidac idac_dac idac 0
Xtree vdda 0 idac ibias en_h iout0 iout1 iout2 iout3 sense mirror_tree
Cw_idac idac 0 50f
Cw_vbp vbp 0 100f
Cw_vbpc vbpc 0 100f
XLC 0 vclamp 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=2

* SENSE PIN AND OUTPUTS
* The AC source probes the tree's response from IDAC to SENSE and adds nothing at DC.
Iac 0 idac dc 0 ac 1
Vsense sense sense_r 0
Rsense sense_r 0 {rsense}
Csense sense 0 5p
Vout0 iout0 vout 0
Vout1 iout1 vout 0
Vout2 iout2 vout 0
Vout3 iout3 vout 0
Vlevel vout 0 1.2

* ANALYSIS
* One line a draw: IDAC, the fixed units, bits 0 to 6, the half unit, SENSE and the four outputs.
.control
* The circuit as first read was drawn before the seed was set, so every draw is read again.
if draws_c > 1
  setseed $&seed_c
end
let draw = 0
while draw < draws_c
  if draws_c > 1
    mc_source
  end
  op
  let fixed = @n.xdac.xfm.nsg13_hv_pmos[ids]
  let half = @n.xdac.xmh.nsg13_hv_pmos[ids]
  let leg0 = @n.xdac.xm0.nsg13_hv_pmos[ids]
  let leg1 = @n.xdac.xm1.nsg13_hv_pmos[ids]
  let leg2 = @n.xdac.xm2.nsg13_hv_pmos[ids]
  let leg3 = @n.xdac.xm3.nsg13_hv_pmos[ids]
  let leg4 = @n.xdac.xm4.nsg13_hv_pmos[ids]
  let leg5 = @n.xdac.xm5.nsg13_hv_pmos[ids]
  let leg6 = @n.xdac.xm6.nsg13_hv_pmos[ids]
  let idac = i(vidac)
  let sense = i(vsense)
  let out0 = -i(vout0)
  let out1 = -i(vout1)
  let out2 = -i(vout2)
  let out3 = -i(vout3)
  echo "leg_currents $&draw $&idac $&fixed $&leg0 $&leg1 $&leg2 $&leg3 $&leg4 $&leg5 $&leg6 $&half $&sense $&out0 $&out1 $&out2 $&out3"
  let draw = draw + 1
end

* SENSE SETTLING
* The delay of the tree and the pin at low frequency, -d(phase)/d(omega), is the sum of their
* time constants, which a first-order model takes as its own.
if draws_c = 1
  ac dec 10 1k 10k
  let response = v(sense) / rsense_c
  let phase_rad = cph(response)
  let tau = -phase_rad[0] / (2 * pi * 1k)
  let gain = mag(response[0])
  echo "tree_ac $&gain $&tau"
end
.endc

.end

.subckt comparator VDDD VSS VCLAMP INP INN PH_RST PH_PRE PH_AMP PH_LAT DEC

* INPUT PASS DEVICES
* Gates at VCLAMP pass 0.6 V and keep the thin-oxide nodes below 1.32 V when SENSE floats up to VDDA.
XMpass_p inp_i VCLAMP INP VSS sg13_hv_nmos w=0.6u l=1u ng=2 m=1 ; weak, so switch leakage holds the inner node down
XMpass_n inn_i VCLAMP INN VSS sg13_hv_nmos w=0.6u l=1u ng=2 m=1 ; two fingers of the least thick-oxide width, interdigitated with XMpass_p

* INPUT SWITCHES
* Transmission gates pass 0.6 V. The NMOS is long because a short thin-oxide NMOS is nearly
* off at 0.6 V with a 1.08 V gate at ss and -40 C (2.3 MOhm for 1 um at 0.13 um).
XMxh_n x hold inn_i VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1          ; 36 kOhm at ss, -40 C
XMxh_p x hold_n inn_i VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1      ; 88 kOhm at ss, -40 C
XMxa_n x amp inp_i VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMxa_p x amp_n inp_i VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMyh_n y hold inn_i VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1          ; y copies every x switch, so
XMyh_p y hold_n inn_i VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1      ; the charge injected at the
XMya_n y amp inn_i VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1           ; start of amplify is common mode
XMya_p y amp_n inn_i VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* CHARGE-TRANSFER DEVICES
XMn1 ni1 x b VSS sg13_lv_nmos w=1u l=1u ng=1 m=1                   ; long channels keep V_TN + |V_TP| below 0.8 V
XMp1 pd1 x a VDDD sg13_lv_pmos w=3u l=1u ng=1 m=1                  ; about the beta of XMn1
XMn2 ni2 y d VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMp2 pd2 y c VDDD sg13_lv_pmos w=3u l=1u ng=1 m=1

* TRANSFER CAPACITORS
XCt1 b c cap_cmim w=28u l=28u m=1                                  ; C_T about 1.2 pF, gain set by C_T/C_L
XCt2 d a cap_cmim w=28u l=28u m=1

* RESET OF THE TRANSFER CAPACITORS
* Every switch that is open on a floating node during amplify is thick-oxide. A thin-oxide
* switch leaks 2 to 5 nA at ff and 125 C, and the mismatch of those currents gives about
* 3.6 mV sigma of offset.
XMra a rst_n VDDD VDDD sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1        ; 0.1 nA off at ff, 125 C, 43 kOhm on at ss, -40 C
XMrc c rst_n VDDD VDDD sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XMrb b rst VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1          ; 40 pA off at ff, 125 C, 13 kOhm on at ss, -40 C
XMrd d rst VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* PMOS DRAIN SWITCHES
* Open during reset, because the PMOS sources sit at VDDD while the reference capacitors are grounded.
XMs1 pd1 rst_n pi1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs2 pd2 rst_n pi2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* DYNAMIC REFERENCE
* C_L is every grounded capacitance on ni, out, pi and pd, the wiring included, and the gain
* is about C_T/C_L. The output common mode sits below VDDD/2 by out's own share of C_L.
XCr1n ni1 out1 cap_cmim w=10u l=10u m=1                            ; C_R about 150 fF, several times
XCr1p pi1 out1 cap_cmim w=10u l=10u m=1                            ; the wiring on each node
XCr2n ni2 out2 cap_cmim w=10u l=10u m=1
XCr2p pi2 out2 cap_cmim w=10u l=10u m=1
XMni1 ni1 rst VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMni2 ni2 rst VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMnp1 ni1 pre_n VDDD VDDD sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XMnp2 ni2 pre_n VDDD VDDD sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XMpi1 pi1 hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMpi2 pi2 hold VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMo1 out1 rst VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMo2 out2 rst VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

* LATCH
* PMOS input pair, because the preamplifier output sits below VDDD/2. A load imbalance on
* p1 and p2 moves the threshold by about I/gm times its fraction of the node, so the tail
* current is kept low. Near the threshold DEC can then take more than 50 ns at ss and -40 C.
XMlt tail lat_n VDDD VDDD sg13_lv_pmos w=0.5u l=2u ng=1 m=1          ; weak, so that the input pair runs near weak inversion
XMl1 p1 out1 tail VDDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1           ; sigma V_T 1.6 mV each, low I/gm
XMl2 p2 out2 tail VDDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMl3 o1 o2 p1 VDDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1               ; non-minimum for offset
XMl4 o2 o1 p2 VDDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
XMl5 o1 o2 VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMl6 o2 o1 VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1
XMlr1 p1 lat_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlr2 p2 lat_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlr3 o1 lat_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlr4 o2 lat_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* SR LATCH
* Equal inverters load the latch outputs whatever DEC holds. Both latch outputs are low
* in reset, so both set inputs are high and DEC holds. o1 rises when INP is above INN.
XMi1n s_n o1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMi1p s_n o1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMi2n r_n o2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMi2p r_n o2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMqa1 q s_n qa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMqa2 qa qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMqa3 q s_n VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMqa4 q qb VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMqb1 qb r_n qc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMqb2 qc q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMqb3 qb r_n VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMqb4 qb q VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMd_n DEC qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMd_p DEC qb VDDD VDDD sg13_lv_pmos w=1u l=0.25u ng=1 m=1

* PHASE NON-OVERLAP
* Each internal phase waits for its neighbours' buffered enables to fall, so switches of
* adjacent phases never conduct together even when the incoming edges overlap.
* PMOS here are 0.25 um long, which leaks a fifth of 0.13 um at 125 C.
XMir_n rst_r PH_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMir_p rst_r PH_RST VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMip_n pre_r PH_PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMip_p pre_r PH_PRE VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMia_n amp_r PH_AMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMia_p amp_r PH_AMP VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMil_n lat_r PH_LAT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMil_p lat_r PH_LAT VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1

* reset
XMgr1 rst_g rst_r VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgr2 rst_g lat VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgr3 rst_g pre VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgr4 rst_g1 rst_r VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMgr5 rst_g2 lat rst_g1 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMgr6 rst_g pre rst_g2 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMbr1 rst_n rst_g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbr2 rst_n rst_g VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMbr3 rst rst_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbr4 rst rst_n VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1

* precharge
XMgp1 pre_g pre_r VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgp2 pre_g rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgp3 pre_g amp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgp4 pre_g1 pre_r VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMgp5 pre_g2 rst pre_g1 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMgp6 pre_g amp pre_g2 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMbp1 pre_n pre_g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbp2 pre_n pre_g VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMbp3 pre pre_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbp4 pre pre_n VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1

* amplify, after the hold and precharge switches have opened
XMga1 amp_g amp_r VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMga2 amp_g hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMga3 amp_g pre VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMga4 amp_g1 amp_r VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMga5 amp_g2 hold amp_g1 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMga6 amp_g pre amp_g2 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMba1 amp_n amp_g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMba2 amp_n amp_g VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMba3 amp amp_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMba4 amp amp_n VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1

* latch
XMgl1 lat_g lat_r VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgl2 lat_g amp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgl3 lat_g rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgl4 lat_g1 lat_r VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMgl5 lat_g2 amp lat_g1 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMgl6 lat_g rst lat_g2 VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMbl1 lat_n lat_g VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbl2 lat_n lat_g VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMbl3 lat lat_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMbl4 lat lat_n VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1

* hold = PH_RST or PH_PRE, from the incoming phases so that it does not drop between them
XMh1 hold rst_r hold_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMh2 hold_1 pre_r VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMh3 hold rst_r VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMh4 hold pre_r VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
XMh5 hold_n hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMh6 hold_n hold VDDD VDDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1

.ends comparator

* Binary FlipDAC capacitor array with rail exchange

* One bit of both halves: drivers and the RH, RL and VCM switches of the P
* and M bottom plates. Switch widths scale with the capacitor so that every
* bit settles with about the same time constant.
.subckt cdac_slice VDDA VSSA VCM RH RL SEL_RH SEL_RL BOTP BOTM
+ params: wr=1u ngr=1 wvp=1u wvn=0.5u ngv=1 wd=0.5u

* select drivers
xrhp1 rh_off SEL_RH VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrhn1 rh_off SEL_RH VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xrhp2 rh_on rh_off VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrhn2 rh_on rh_off VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xrlp1 rl_off SEL_RL VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrln1 rl_off SEL_RL VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xrlp2 rl_on rl_off VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrln2 rl_on rl_off VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1

* VCM phase, NOR(SEL_RH, SEL_RL)
xvnp1 vnor_mid SEL_RH VDDA VDDA sg13_lv_pmos w={4*wd} l=0.13u ng=1
xvnp2 vcm_on SEL_RL vnor_mid VDDA sg13_lv_pmos w={4*wd} l=0.13u ng=1
xvnn1 vcm_on SEL_RH VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xvnn2 vcm_on SEL_RL VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xvip vcm_off vcm_on VDDA VDDA sg13_lv_pmos w={4*wd} l=0.13u ng=1
xvin vcm_off vcm_on VSSA VSSA sg13_lv_nmos w={2*wd} l=0.13u ng=1

* P half bottom plate
* The VCM switch PMOS well sits at VCM to cut its threshold at ss. Its
* junction forward-biases only while the plate is driven from a rail, which
* costs a little reference current and no charge.
xprh_n BOTP rh_on RH VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xprh_p BOTP rh_off RH VDDA sg13_lv_pmos w={wr} l=0.13u ng={ngr}
xprl_n BOTP rl_on RL VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xprl_p BOTP rl_off RL VDDA sg13_lv_pmos w={wr} l=0.13u ng={ngr}
xpvc_n BOTP vcm_on VCM VSSA sg13_lv_nmos w={wvn} l=0.13u ng=1
xpvc_p BOTP vcm_off VCM VCM sg13_lv_pmos w={wvp} l=0.13u ng={ngv}

* M half bottom plate, rails crossed
xmrl_n BOTM rh_on RL VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xmrl_p BOTM rh_off RL VDDA sg13_lv_pmos w={wr} l=0.13u ng={ngr}
xmrh_n BOTM rl_on RH VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xmrh_p BOTM rl_off RH VDDA sg13_lv_pmos w={wr} l=0.13u ng={ngr}
xmvc_n BOTM vcm_on VCM VSSA sg13_lv_nmos w={wvn} l=0.13u ng=1
xmvc_p BOTM vcm_off VCM VCM sg13_lv_pmos w={wvp} l=0.13u ng={ngv}

.ends cdac_slice


* delay stage, long channels
.subckt cdac_slow_inv A Y VDDA VSSA
xmp Y A VDDA VDDA sg13_lv_pmos w=0.3u l=1u ng=1
xmn Y A VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1
.ends cdac_slow_inv

.subckt cdac VDDA VSSA REFP REFM VCM VINP VINN EN FLIP DACRST SEL_RH6 SEL_RH5 SEL_RH4 SEL_RH3 SEL_RH2 SEL_RH1 SEL_RH0 SEL_RL6 SEL_RL5 SEL_RL4 SEL_RL3 SEL_RL2 SEL_RL1 SEL_RL0 DACP DACN

* One cap_cmim a bit, its square side solved so that the kit model gives
* exactly 2^k units (area 1.5 fF/um2 plus 40 aF/um of perimeter). Eight
* instances a half instead of 128 keep the converter benches fast. The
* perimeter share of the unit is 4.5%, so off typical the MSB drifts by about
* 0.25 unit against its lower bits.
.param unit_cap=8.1624e-15
.param side0=2.28u
.param side1={(-0.16+sqrt(0.0256+6*2*unit_cap*1e15))/3*1u}
.param side2={(-0.16+sqrt(0.0256+6*4*unit_cap*1e15))/3*1u}
.param side3={(-0.16+sqrt(0.0256+6*8*unit_cap*1e15))/3*1u}
.param side4={(-0.16+sqrt(0.0256+6*16*unit_cap*1e15))/3*1u}
.param side5={(-0.16+sqrt(0.0256+6*32*unit_cap*1e15))/3*1u}
.param side6={(-0.16+sqrt(0.0256+6*64*unit_cap*1e15))/3*1u}

* top-plate reset driver, identical to the sampler hold driver
xrdp1 reset_b DACRST VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1
xrdn1 reset_b DACRST VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xrdp2 reset reset_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xrdn2 reset reset_b VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* top-plate reset switches, identical to the sampler hold switches
xrsp_n DACP reset VCM VSSA sg13_lv_nmos w=8u l=0.13u ng=2
xrsp_p DACP reset_b VCM VDDA sg13_lv_pmos w=48u l=0.13u ng=8
xrsn_n DACN reset VCM VSSA sg13_lv_nmos w=8u l=0.13u ng=2
xrsn_p DACN reset_b VCM VDDA sg13_lv_pmos w=48u l=0.13u ng=8

* rail exchange driver
xfdp1 exchange_b FLIP VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xfdn1 exchange_b FLIP VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xfdp2 exchange exchange_b VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xfdn2 exchange exchange_b VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* rail exchange
* REFP is always passed by a PMOS and REFM by an NMOS, so single devices do
* and the exchange is symmetric.
xxph REFP exchange RH VDDA sg13_lv_pmos w=12u l=0.13u ng=3
xxml REFM exchange_b RL VSSA sg13_lv_nmos w=8u l=0.13u ng=2
xxpl REFP exchange_b RL VDDA sg13_lv_pmos w=12u l=0.13u ng=3
xxmh REFM exchange RH VSSA sg13_lv_nmos w=8u l=0.13u ng=2

* bit 6 delay
* C6 is the only capacitor that moves on the edge where FLIP can rise. Its
* selects arrive about 3.9 ns after the edge, after the comparator's DAC
* crossbar has swapped: a DAC gate that changes plates after the step would
* carry its Cgs times the step across to the other plate.
xd6h1 SEL_RH6 sel_rh6_1 VDDA VSSA cdac_slow_inv
xd6h2 sel_rh6_1 sel_rh6_2 VDDA VSSA cdac_slow_inv
xd6h3 sel_rh6_2 sel_rh6_3 VDDA VSSA cdac_slow_inv
xd6h4 sel_rh6_3 sel_rh6_late VDDA VSSA cdac_slow_inv
xd6l1 SEL_RL6 sel_rl6_1 VDDA VSSA cdac_slow_inv
xd6l2 sel_rl6_1 sel_rl6_2 VDDA VSSA cdac_slow_inv
xd6l3 sel_rl6_2 sel_rl6_3 VDDA VSSA cdac_slow_inv
xd6l4 sel_rl6_3 sel_rl6_late VDDA VSSA cdac_slow_inv

* bit slices
xbit6 VDDA VSSA VCM RH RL sel_rh6_late sel_rl6_late botp6 botm6 cdac_slice wr=4u ngr=2 wvp=10u wvn=5u ngv=2 wd=1u
xbit5 VDDA VSSA VCM RH RL SEL_RH5 SEL_RL5 botp5 botm5 cdac_slice wr=2u ngr=1 wvp=10u wvn=5u ngv=2 wd=1u
xbit4 VDDA VSSA VCM RH RL SEL_RH4 SEL_RL4 botp4 botm4 cdac_slice wr=1u ngr=1 wvp=5u wvn=2.5u ngv=1 wd=0.5u
xbit3 VDDA VSSA VCM RH RL SEL_RH3 SEL_RL3 botp3 botm3 cdac_slice wr=0.5u ngr=1 wvp=2.5u wvn=1.2u ngv=1 wd=0.3u
xbit2 VDDA VSSA VCM RH RL SEL_RH2 SEL_RL2 botp2 botm2 cdac_slice wr=0.3u ngr=1 wvp=1.2u wvn=0.6u ngv=1 wd=0.3u
xbit1 VDDA VSSA VCM RH RL SEL_RH1 SEL_RL1 botp1 botm1 cdac_slice wr=0.3u ngr=1 wvp=0.6u wvn=0.3u ngv=1 wd=0.3u
xbit0 VDDA VSSA VCM RH RL SEL_RH0 SEL_RL0 botp0 botm0 cdac_slice wr=0.3u ngr=1 wvp=0.3u wvn=0.3u ngv=1 wd=0.3u

* P half
xcp6 DACP botp6 cap_cmim w={side6} l={side6} mm_ok=1
xcp5 DACP botp5 cap_cmim w={side5} l={side5} mm_ok=1
xcp4 DACP botp4 cap_cmim w={side4} l={side4} mm_ok=1
xcp3 DACP botp3 cap_cmim w={side3} l={side3} mm_ok=1
xcp2 DACP botp2 cap_cmim w={side2} l={side2} mm_ok=1
xcp1 DACP botp1 cap_cmim w={side1} l={side1} mm_ok=1
xcp0 DACP botp0 cap_cmim w={side0} l={side0} mm_ok=1
xcpt DACP VCM cap_cmim w={side0} l={side0} mm_ok=1

* M half
xcm6 DACN botm6 cap_cmim w={side6} l={side6} mm_ok=1
xcm5 DACN botm5 cap_cmim w={side5} l={side5} mm_ok=1
xcm4 DACN botm4 cap_cmim w={side4} l={side4} mm_ok=1
xcm3 DACN botm3 cap_cmim w={side3} l={side3} mm_ok=1
xcm2 DACN botm2 cap_cmim w={side2} l={side2} mm_ok=1
xcm1 DACN botm1 cap_cmim w={side1} l={side1} mm_ok=1
xcm0 DACN botm0 cap_cmim w={side0} l={side0} mm_ok=1
xcmt DACN VCM cap_cmim w={side0} l={side0} mm_ok=1

* plate and rail parasitics (estimates until extraction)
* Top plates as the sampler hold nodes: 30 fF of routing. Bottom plates: MIM
* bottom plate to substrate at 1.2% of the capacitor plus 1 fF of strap.
* Rails: 30 fF each along the switch row.
cpar_dacp DACP VSSA 30f
cpar_dacn DACN VSSA 30f
cpar_botp6 botp6 VSSA 7.27f
cpar_botp5 botp5 VSSA 4.13f
cpar_botp4 botp4 VSSA 2.57f
cpar_botp3 botp3 VSSA 1.78f
cpar_botp2 botp2 VSSA 1.39f
cpar_botp1 botp1 VSSA 1.20f
cpar_botp0 botp0 VSSA 1.10f
cpar_botm6 botm6 VSSA 7.27f
cpar_botm5 botm5 VSSA 4.13f
cpar_botm4 botm4 VSSA 2.57f
cpar_botm3 botm3 VSSA 1.78f
cpar_botm2 botm2 VSSA 1.39f
cpar_botm1 botm1 VSSA 1.20f
cpar_botm0 botm0 VSSA 1.10f
cwire_rh RH VSSA 30f
cwire_rl RL VSSA 30f

.ends cdac

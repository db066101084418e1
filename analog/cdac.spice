* Binary FlipDAC capacitor array with rail exchange

* One bit of both halves: drivers and the RH, RL, VCM and input switches of
* the P and M bottom plates. Switch widths scale with the capacitor so that
* every bit settles with about the same time constant, and skew widens the
* rail PMOS, which alone passes a rail at 0.9 V. Driver outputs that idle low
* in power-down pull up from VDD_ON, and those that idle high pull down to
* VSS_ON, the CDAC's gated rails. The VCM switches are off in power-down.
.subckt cdac_slice VDDA VSSA VDD_ON VSS_ON VCM RH RL INPUTP INPUTM TRACK TRACK_B PARK_B
+ SEL_RH SEL_RL BOTP BOTM
+ params: wr=1u ngr=1 skew=1 wvp=1u wvn=0.5u ngv=1 wd=0.5u wtn=0.3u wtp=0.6u ngt=1

* select drivers
xrhp1 rh_off SEL_RH VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrhn1 rh_off SEL_RH VSS_ON VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xrhp2 rh_on rh_off VDD_ON VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrhn2 rh_on rh_off VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xrlp1 rl_off SEL_RL VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrln1 rl_off SEL_RL VSS_ON VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xrlp2 rl_on rl_off VDD_ON VDDA sg13_lv_pmos w={2*wd} l=0.13u ng=1
xrln2 rl_on rl_off VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1

* VCM phase, NOR(SEL_RH, SEL_RL, PARK_B)
xvnp1 vnor_mid1 PARK_B VDDA VDDA sg13_lv_pmos w={4*wd} l=0.13u ng=1
xvnp2 vnor_mid2 SEL_RH vnor_mid1 VDDA sg13_lv_pmos w={4*wd} l=0.13u ng=1
xvnp3 vcm_on SEL_RL vnor_mid2 VDDA sg13_lv_pmos w={4*wd} l=0.13u ng=1
xvnn1 vcm_on SEL_RH VSS_ON VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xvnn2 vcm_on SEL_RL VSS_ON VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xvnn3 vcm_on PARK_B VSSA VSSA sg13_lv_nmos w={wd} l=0.13u ng=1
xvip vcm_off vcm_on VDDA VDDA sg13_lv_pmos w={4*wd} l=0.13u ng=1
xvin vcm_off vcm_on VSS_ON VSSA sg13_lv_nmos w={2*wd} l=0.13u ng=1

* P half bottom plate
* The VCM switch PMOS well sits at VCM to cut its threshold at ss. Its
* junction forward-biases only while the plate is driven from a rail, which
* costs a little reference current and no charge.
* The input switch PMOS well sits at VCM too. On VDDA its body effect made
* the switch slow near mid-rail and very sensitive to the input level (bit 6
* at ss_cold: 457 ohm at 0.6 V, 697 ohm at 0.575 V), so tracking passed 3 ns
* with the input common mode 25 mV below VCM. A well on the input would be
* forward-biased by up to 0.6 V whenever the plate sits on the far rail. On
* VCM the junctions forward-bias by at most about 0.33 V (input or plate near
* the top of the range), about 18 nA for bit 6 at ff_hot, which costs a
* little input or reference current and no held charge.
xprh_n BOTP rh_on RH VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xprh_p BOTP rh_off RH VDDA sg13_lv_pmos w={wr*skew} l=0.13u ng={ngr*skew}
xprl_n BOTP rl_on RL VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xprl_p BOTP rl_off RL VDDA sg13_lv_pmos w={wr*skew} l=0.13u ng={ngr*skew}
xpvc_n BOTP vcm_on VCM VSSA sg13_lv_nmos w={wvn} l=0.13u ng=1
xpvc_p BOTP vcm_off VCM VCM sg13_lv_pmos w={wvp} l=0.13u ng={ngv}
xpin_n BOTP TRACK INPUTP VSSA sg13_lv_nmos w={wtn} l=0.13u ng={ngt}
xpin_p BOTP TRACK_B INPUTP VCM sg13_lv_pmos w={wtp} l=0.13u ng={2*ngt}

* M half bottom plate, rails crossed
xmrl_n BOTM rh_on RL VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xmrl_p BOTM rh_off RL VDDA sg13_lv_pmos w={wr*skew} l=0.13u ng={ngr*skew}
xmrh_n BOTM rl_on RH VSSA sg13_lv_nmos w={wr} l=0.13u ng={ngr}
xmrh_p BOTM rl_off RH VDDA sg13_lv_pmos w={wr*skew} l=0.13u ng={ngr*skew}
xmvc_n BOTM vcm_on VCM VSSA sg13_lv_nmos w={wvn} l=0.13u ng=1
xmvc_p BOTM vcm_off VCM VCM sg13_lv_pmos w={wvp} l=0.13u ng={ngv}
xmin_n BOTM TRACK INPUTM VSSA sg13_lv_nmos w={wtn} l=0.13u ng={ngt}
xmin_p BOTM TRACK_B INPUTM VCM sg13_lv_pmos w={wtp} l=0.13u ng={2*ngt}

.ends cdac_slice

* terminating unit of both halves, on VCM outside tracking
.subckt cdac_term VSSA VDDA VCM INPUTP INPUTM TRACK TRACK_B PARK PARK_B BOTP BOTM
xpvc_n BOTP PARK VCM VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xpvc_p BOTP PARK_B VCM VCM sg13_lv_pmos w=0.45u l=0.13u ng=1
xpin_n BOTP TRACK INPUTP VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
xpin_p BOTP TRACK_B INPUTP VCM sg13_lv_pmos w=1.6u l=0.13u ng=1
xmvc_n BOTM PARK VCM VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
xmvc_p BOTM PARK_B VCM VCM sg13_lv_pmos w=0.45u l=0.13u ng=1
xmin_n BOTM TRACK INPUTM VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1
xmin_p BOTM TRACK_B INPUTM VCM sg13_lv_pmos w=1.6u l=0.13u ng=1
.ends cdac_term


* buffer stage of the wide bit 6 slice
.subckt cdac_fast_inv A Y VDDA VSSA
xmp Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmn Y A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cdac_fast_inv

.subckt cdac VDDA VSSA REFP REFM VCM VINP VINN EN FLIP DACRST SEL_RH6 SEL_RH5 SEL_RH4 SEL_RH3 SEL_RH2 SEL_RH1 SEL_RH0 SEL_RL6 SEL_RL5 SEL_RL4 SEL_RL3 SEL_RL2 SEL_RL1 SEL_RL0 DACP DACN

* One cap_cmim a bit, its square side solved so that the kit model gives
* exactly 2^k units (area 1.5 fF/um2 plus 40 aF/um of perimeter). Eight
* instances a half instead of 128 keep the converter benches fast. The
* perimeter share of the unit is 3.4%, so off typical the MSB drifts by about
* 0.2 unit against its lower bits.
.param unit_side=3.1
.param unit_cap={(1.5*unit_side*unit_side+0.16*unit_side)*1e-15}
.param side0={unit_side*1u}
.param side1={(-0.16+sqrt(0.0256+6*2*unit_cap*1e15))/3*1u}
.param side2={(-0.16+sqrt(0.0256+6*4*unit_cap*1e15))/3*1u}
.param side3={(-0.16+sqrt(0.0256+6*8*unit_cap*1e15))/3*1u}
.param side4={(-0.16+sqrt(0.0256+6*16*unit_cap*1e15))/3*1u}
.param side5={(-0.16+sqrt(0.0256+6*32*unit_cap*1e15))/3*1u}
.param side6={(-0.16+sqrt(0.0256+6*64*unit_cap*1e15))/3*1u}

* power-down gating
* EN enters the first stage of the reset driver and of the delay chain, as
* in the sampler, so in power-down the top and bottom plates float. The gated
* rails carry the conversion edges of the slices and the exchange driver, so
* they are wider than the sampler's headers.
xenp en_b EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
xenn en_b EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1
xvddon vdd_on en_b VDDA VDDA sg13_lv_pmos w=16u l=0.4u ng=4
xvsson vss_on EN VSSA VSSA sg13_lv_nmos w=4u l=0.4u ng=1

* top-plate reset driver, NAND(DACRST, EN), identical to the sampler hold driver
xrdp1 reset_b DACRST VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
xrdpe reset_b EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xrdn1 reset_b DACRST reset_foot VSSA sg13_lv_nmos w=12u l=0.13u ng=2
xrdf reset_foot EN VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1
xrdh reset_head en_b VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1
xrdp2 reset reset_b reset_head VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xrdn2 reset reset_b VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1

* top-plate reset switches, identical to the sampler hold switches
xrsd_n DACP reset DACN VSSA sg13_lv_nmos w=24u l=0.13u ng=6
xrsd_p DACP reset_b DACN VDDA sg13_lv_pmos w=128u l=0.13u ng=16
xrsp_n DACP reset VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xrsp_p DACP reset_b VCM VDDA sg13_lv_pmos w=24u l=0.13u ng=4
xrsn_n DACN reset VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xrsn_p DACN reset_b VCM VDDA sg13_lv_pmos w=24u l=0.13u ng=4

* input common-mode sampling, the sampler's phases from DACRST
* While DACRST is high the bottom plates track the inputs (C6 of the P half
* and C5..C0 and the terminating unit of the M half on VINP, the rest on
* VINN). At the sampling instant the top plates float with the hold nodes,
* then the bottom plates leave the inputs and go to VCM, as the sampler's
* plates do, so the top plates take the same common-mode step.
xdp1 s1_b DACRST VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xdpe s1_b EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xdn1 s1_b DACRST s1_foot VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xdne s1_foot EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xdp2 s2 s1_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xdn2 s2 s1_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp3 s3_b s2 VDDA VDDA sg13_lv_pmos w=1u l=0.4u ng=1
xdn3 s3_b s2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.4u ng=1
xdp4 s4 s3_b VDDA VDDA sg13_lv_pmos w=1u l=0.4u ng=1
xdn4 s4 s3_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.4u ng=1
xdp5 s5_b s4 VDDA VDDA sg13_lv_pmos w=1u l=0.4u ng=1
xdn5 s5_b s4 VSSA VSSA sg13_lv_nmos w=0.5u l=0.4u ng=1
xdp6 s6 s5_b VDDA VDDA sg13_lv_pmos w=1u l=0.4u ng=1
xdn6 s6 s5_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.4u ng=1

* park phase (bottom plates free for VCM), NOR(s2, track, en_b)
* In power-down the bottom plates float, as the sampler plates do.
xpnp0 pnor_top en_b VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xpnp1 pnor_mid s2 pnor_top VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xpnp2 park track pnor_mid VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xpnn1 park s2 VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1
xpnn2 park track VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1
xpnne park en_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpip park_b park VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1
xpin park_b park park_foot VSSA sg13_lv_nmos w=3u l=0.13u ng=1
xpnf park_foot EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* track phase, AND(s6, park_b)
xtap1 track_nand s6 VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xtap2 track_nand park_b VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xtan1 track_nand s6 tnand_mid VSSA sg13_lv_nmos w=3u l=0.13u ng=1
xtan2 tnand_mid park_b VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1
xtih track_head en_b VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1
xtip1 track track_nand track_head VDDA sg13_lv_pmos w=24u l=0.13u ng=4
xtin1 track track_nand VSSA VSSA sg13_lv_nmos w=12u l=0.13u ng=2
xtip2 track_b track VDDA VDDA sg13_lv_pmos w=36u l=0.13u ng=8
xtin2 track_b track track_foot VSSA sg13_lv_nmos w=18u l=0.13u ng=4
xtif track_foot EN VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1

* rail exchange driver
xfdp1 exchange_b FLIP VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xfdn1 exchange_b FLIP vss_on VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xfdp2 exchange exchange_b vdd_on VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xfdn2 exchange exchange_b VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1

* rail exchange
* REFP is always passed by a PMOS and REFM by an NMOS, so single devices do
* and the exchange is symmetric.
xxph REFP exchange RH VDDA sg13_lv_pmos w=32u l=0.13u ng=8
xxml REFM exchange_b RL VSSA sg13_lv_nmos w=20u l=0.13u ng=5
xxpl REFP exchange_b RL VDDA sg13_lv_pmos w=32u l=0.13u ng=8
xxmh REFM exchange RH VSSA sg13_lv_nmos w=20u l=0.13u ng=5

* bit 6 select buffer
* Two fast stages drive the wide bit 6 select inputs, so the logic's output
* sees one small inverter. C6 needs no delay, because FLIP rises a cycle
* before it.
xb6h1 SEL_RH6 sel_rh6_b VDDA VSSA cdac_fast_inv
xb6h2 sel_rh6_b sel_rh6_buf VDDA VSSA cdac_fast_inv
xb6l1 SEL_RL6 sel_rl6_b VDDA VSSA cdac_fast_inv
xb6l2 sel_rl6_b sel_rl6_buf VDDA VSSA cdac_fast_inv

* bit slices
* C6 samples VINP in the P half and VINN in the M half, the lower bits the
* other way round. The input switch widths give the bottom plates about the
* sampler plate's time constant with the wells on VDDA. Twice as wide, the
* bottom plates recovered faster from the top-plate switch charge than the
* sampler plates did, and the top plates ended 0.45 mV above the hold nodes
* at ff_hot. Moving the wells to VCM made the switches about 2.4 times
* stronger near mid-rail at ss_cold, and the top plates still ended within
* 0.02 mV of the hold nodes at ss_cold and ff_hot, so the widths were kept.
xbit6 VDDA VSSA vdd_on vss_on VCM RH RL VINP VINN track track_b park_b sel_rh6_buf sel_rl6_buf botp6 botm6 cdac_slice
+ wr=8u ngr=2 skew=2 wvp=15u wvn=7.5u ngv=3 wd=2u wtn=32u wtp=96u ngt=8
xbit5 VDDA VSSA vdd_on vss_on VCM RH RL VINN VINP track track_b park_b SEL_RH5 SEL_RL5 botp5 botm5 cdac_slice
+ wr=3u ngr=1 wvp=15u wvn=7.5u ngv=3 wd=1u wtn=16u wtp=48u ngt=4
xbit4 VDDA VSSA vdd_on vss_on VCM RH RL VINN VINP track track_b park_b SEL_RH4 SEL_RL4 botp4 botm4 cdac_slice
+ wr=1.5u ngr=1 wvp=7.5u wvn=3.8u ngv=2 wd=0.5u wtn=8u wtp=24u ngt=2
xbit3 VDDA VSSA vdd_on vss_on VCM RH RL VINN VINP track track_b park_b SEL_RH3 SEL_RL3 botp3 botm3 cdac_slice
+ wr=0.8u ngr=1 wvp=3.8u wvn=1.8u ngv=1 wd=0.3u wtn=4u wtp=12u ngt=2
xbit2 VDDA VSSA vdd_on vss_on VCM RH RL VINN VINP track track_b park_b SEL_RH2 SEL_RL2 botp2 botm2 cdac_slice
+ wr=0.45u ngr=1 wvp=1.8u wvn=0.9u ngv=1 wd=0.3u wtn=2u wtp=6u ngt=2
xbit1 VDDA VSSA vdd_on vss_on VCM RH RL VINN VINP track track_b park_b SEL_RH1 SEL_RL1 botp1 botm1 cdac_slice
+ wr=0.3u ngr=1 wvp=0.9u wvn=0.45u ngv=1 wd=0.3u wtn=1u wtp=3u ngt=2
xbit0 VDDA VSSA vdd_on vss_on VCM RH RL VINN VINP track track_b park_b SEL_RH0 SEL_RL0 botp0 botm0 cdac_slice
+ wr=0.3u ngr=1 wvp=0.45u wvn=0.3u ngv=1 wd=0.3u wtn=0.6u wtp=1.6u ngt=2
xterm VSSA VDDA VCM VINN VINP track track_b park park_b botpt botmt cdac_term

* P half
xcp6 DACP botp6 cap_cmim w={side6} l={side6} mm_ok=1
xcp5 DACP botp5 cap_cmim w={side5} l={side5} mm_ok=1
xcp4 DACP botp4 cap_cmim w={side4} l={side4} mm_ok=1
xcp3 DACP botp3 cap_cmim w={side3} l={side3} mm_ok=1
xcp2 DACP botp2 cap_cmim w={side2} l={side2} mm_ok=1
xcp1 DACP botp1 cap_cmim w={side1} l={side1} mm_ok=1
xcp0 DACP botp0 cap_cmim w={side0} l={side0} mm_ok=1
xcpt DACP botpt cap_cmim w={side0} l={side0} mm_ok=1

* M half
xcm6 DACN botm6 cap_cmim w={side6} l={side6} mm_ok=1
xcm5 DACN botm5 cap_cmim w={side5} l={side5} mm_ok=1
xcm4 DACN botm4 cap_cmim w={side4} l={side4} mm_ok=1
xcm3 DACN botm3 cap_cmim w={side3} l={side3} mm_ok=1
xcm2 DACN botm2 cap_cmim w={side2} l={side2} mm_ok=1
xcm1 DACN botm1 cap_cmim w={side1} l={side1} mm_ok=1
xcm0 DACN botm0 cap_cmim w={side0} l={side0} mm_ok=1
xcmt DACN botmt cap_cmim w={side0} l={side0} mm_ok=1

* plate and rail parasitics (estimates until extraction)
* Top plates as the sampler hold nodes: 30 fF of routing. Bottom plates: MIM
* bottom plate to substrate at 1.2% of the capacitor plus 1 fF of strap.
* Rails: 30 fF each along the switch row.
cpar_dacp DACP VSSA 30f
cpar_dacn DACN VSSA 30f
cpar_botp6 botp6 VSSA {0.012*64*unit_cap + 1f}
cpar_botp5 botp5 VSSA {0.012*32*unit_cap + 1f}
cpar_botp4 botp4 VSSA {0.012*16*unit_cap + 1f}
cpar_botp3 botp3 VSSA {0.012*8*unit_cap + 1f}
cpar_botp2 botp2 VSSA {0.012*4*unit_cap + 1f}
cpar_botp1 botp1 VSSA {0.012*2*unit_cap + 1f}
cpar_botp0 botp0 VSSA {0.012*unit_cap + 1f}
cpar_botpt botpt VSSA {0.012*unit_cap + 1f}
cpar_botm6 botm6 VSSA {0.012*64*unit_cap + 1f}
cpar_botm5 botm5 VSSA {0.012*32*unit_cap + 1f}
cpar_botm4 botm4 VSSA {0.012*16*unit_cap + 1f}
cpar_botm3 botm3 VSSA {0.012*8*unit_cap + 1f}
cpar_botm2 botm2 VSSA {0.012*4*unit_cap + 1f}
cpar_botm1 botm1 VSSA {0.012*2*unit_cap + 1f}
cpar_botm0 botm0 VSSA {0.012*unit_cap + 1f}
cpar_botmt botmt VSSA {0.012*unit_cap + 1f}
cwire_rh RH VSSA 30f
cwire_rl RL VSSA 30f

.ends cdac

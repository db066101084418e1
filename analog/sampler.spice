* Bottom-plate input sampler, flipped around onto the hold nodes

.subckt sampler VDDA VSSA VINP VINN VCM SAMPLE EN HOLDP HOLDN

* Cs is built from the same eight cap_cmim shapes as one CDAC half, so it
* equals the CDAC total at every capacitor corner and not only at typical.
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
* EN enters the first stage of the hold driver and of the delay chain, so
* power-down looks like holding. Every later output that idles low there
* has its PMOS behind a header, and every one that idles high has its NMOS
* behind a footer. Only edges that start tracking pass through them, so the
* sampling edge is as fast as without. The headers and footers are small
* long devices, because a thin-oxide NMOS leaks about 10 nA/um at ff_hot
* whatever its length. Tracking then starts some nanoseconds late, which
* the 250 ns tracking phase absorbs.
xenp en_b EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1
xenn en_b EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1

* hold switch driver, NAND(SAMPLE, EN), identical to the CDAC top-plate reset driver
xhdp1 hold_b SAMPLE VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
xhdpe hold_b EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xhdn1 hold_b SAMPLE hold_foot VSSA sg13_lv_nmos w=12u l=0.13u ng=2
xhdf hold_foot EN VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1
xhdh hold_head en_b VDDA VDDA sg13_lv_pmos w=1u l=0.5u ng=1
xhdp2 hold hold_b hold_head VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xhdn2 hold hold_b VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1

* delay chain
xdp1 s1_b SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xdpe s1_b EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1
xdn1 s1_b SAMPLE s1_foot VSSA sg13_lv_nmos w=1u l=0.13u ng=1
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

* plate-to-VCM phase, NOR(s2, track, en_b)
* In power-down the plates float with the hold nodes. Left on VCM, they drew
* the leak of the floating hold nodes into the comparator inputs from the VCM
* pin through Cs, about 0.1 uA a block at ff_hot.
xpnp0 pnor_top en_b VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xpnp1 pnor_mid s2 pnor_top VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xpnp2 plate track pnor_mid VDDA sg13_lv_pmos w=3u l=0.13u ng=1
xpnn1 plate s2 VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1
xpnn2 plate track VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1
xpnne plate en_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpip plate_b plate VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=1
xpin plate_b plate plate_foot VSSA sg13_lv_nmos w=3u l=0.13u ng=1
xpnf plate_foot EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* track phase, AND(s6, plate_b)
* The input TG must not start to open before the hold switch is off, or its
* signal-dependent charge reaches the hold node. The four long stages put
* the input TG edge about 0.45 ns after the hold edge at tt.
xtap1 track_nand s6 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xtap2 track_nand plate_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xtan1 track_nand s6 tnand_mid VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xtan2 tnand_mid plate_b VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xtih track_head en_b VDDA VDDA sg13_lv_pmos w=2u l=0.5u ng=1
xtip1 track track_nand track_head VDDA sg13_lv_pmos w=16u l=0.13u ng=4
xtin1 track track_nand VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2
xtip2 track_b track VDDA VDDA sg13_lv_pmos w=24u l=0.13u ng=6
xtin2 track_b track track_foot VSSA sg13_lv_nmos w=16u l=0.13u ng=4
xtif track_foot EN VSSA VSSA sg13_lv_nmos w=0.5u l=1u ng=1

* input switches
* The PMOS well follows the input, which cuts its threshold near mid-rail
* at ss and 1.08 V. The well-to-plate junction can only forward-bias while
* the plate is driven to VCM, so no held charge is lost through it.
xinp_n VINP track platep VSSA sg13_lv_nmos w=80u l=0.13u ng=20
xinp_p VINP track_b platep VINP sg13_lv_pmos w=160u l=0.13u ng=40
xinn_n VINN track platen VSSA sg13_lv_nmos w=80u l=0.13u ng=20
xinn_p VINN track_b platen VINN sg13_lv_pmos w=160u l=0.13u ng=40

* plate-to-VCM switches
xplp_n platep plate VCM VSSA sg13_lv_nmos w=6u l=0.13u ng=2
xplp_p platep plate_b VCM VDDA sg13_lv_pmos w=12u l=0.13u ng=3
xpln_n platen plate VCM VSSA sg13_lv_nmos w=6u l=0.13u ng=2
xpln_p platen plate_b VCM VDDA sg13_lv_pmos w=12u l=0.13u ng=3

* hold switches, identical to the CDAC top-plate reset
* The pair switch between the hold nodes carries the differential tracking
* current, so each node sees half its resistance for the capacitance of one
* switch. The small switches to VCM only hold the common mode. The PMOS wells
* stay on VDDA. Tied to VCM they cut the threshold, but the well junction
* then leaked 1.3 mV/us off a hold node at 0.83 V at ff_hot.
xhsd_n HOLDP hold HOLDN VSSA sg13_lv_nmos w=24u l=0.13u ng=6
xhsd_p HOLDP hold_b HOLDN VDDA sg13_lv_pmos w=128u l=0.13u ng=16
xhsp_n HOLDP hold VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xhsp_p HOLDP hold_b VCM VDDA sg13_lv_pmos w=24u l=0.13u ng=4
xhsn_n HOLDN hold VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xhsn_p HOLDN hold_b VCM VDDA sg13_lv_pmos w=24u l=0.13u ng=4

* sampling capacitor, P side
xcsp6 HOLDP platep cap_cmim w={side6} l={side6} mm_ok=1
xcsp5 HOLDP platep cap_cmim w={side5} l={side5} mm_ok=1
xcsp4 HOLDP platep cap_cmim w={side4} l={side4} mm_ok=1
xcsp3 HOLDP platep cap_cmim w={side3} l={side3} mm_ok=1
xcsp2 HOLDP platep cap_cmim w={side2} l={side2} mm_ok=1
xcsp1 HOLDP platep cap_cmim w={side1} l={side1} mm_ok=1
xcsp0 HOLDP platep cap_cmim w={side0} l={side0} mm_ok=1
xcspt HOLDP platep cap_cmim w={side0} l={side0} mm_ok=1

* sampling capacitor, N side
xcsn6 HOLDN platen cap_cmim w={side6} l={side6} mm_ok=1
xcsn5 HOLDN platen cap_cmim w={side5} l={side5} mm_ok=1
xcsn4 HOLDN platen cap_cmim w={side4} l={side4} mm_ok=1
xcsn3 HOLDN platen cap_cmim w={side3} l={side3} mm_ok=1
xcsn2 HOLDN platen cap_cmim w={side2} l={side2} mm_ok=1
xcsn1 HOLDN platen cap_cmim w={side1} l={side1} mm_ok=1
xcsn0 HOLDN platen cap_cmim w={side0} l={side0} mm_ok=1
xcsnt HOLDN platen cap_cmim w={side0} l={side0} mm_ok=1

* plate parasitics (estimates until extraction)
* Hold node as the CDAC top plate: 30 fF of routing over the array and to
* the preamplifier. Input plate: MIM bottom plate to substrate at 1.2% of
* the capacitor, 1 fF a capacitor for its strap, and 8 fF to the input TG.
cpar_holdp HOLDP VSSA 30f
cpar_holdn HOLDN VSSA 30f
cpar_platep platep VSSA {0.012*128*unit_cap + 8f + 8f}
cpar_platen platen VSSA {0.012*128*unit_cap + 8f + 8f}

.ends sampler

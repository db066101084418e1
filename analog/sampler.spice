* Bottom-plate input sampler, flipped around onto the hold nodes

.subckt sampler VDDA VSSA VINP VINN VCM SAMPLE EN HOLDP HOLDN

* Cs is built from the same eight cap_cmim shapes as one CDAC half, so it
* equals the CDAC total at every capacitor corner and not only at typical.
.param unit_cap=8.1624e-15
.param side0=2.28u
.param side1={(-0.16+sqrt(0.0256+6*2*unit_cap*1e15))/3*1u}
.param side2={(-0.16+sqrt(0.0256+6*4*unit_cap*1e15))/3*1u}
.param side3={(-0.16+sqrt(0.0256+6*8*unit_cap*1e15))/3*1u}
.param side4={(-0.16+sqrt(0.0256+6*16*unit_cap*1e15))/3*1u}
.param side5={(-0.16+sqrt(0.0256+6*32*unit_cap*1e15))/3*1u}
.param side6={(-0.16+sqrt(0.0256+6*64*unit_cap*1e15))/3*1u}

* hold switch driver, identical to the CDAC top-plate reset driver
xhdp1 hold_b SAMPLE VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1
xhdn1 hold_b SAMPLE VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xhdp2 hold hold_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xhdn2 hold hold_b VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* delay chain
xdp1 s1_b SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xdn1 s1_b SAMPLE VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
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

* plate-to-VCM phase, NOR(s2, track)
xpnp1 pnor_mid s2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xpnp2 plate track pnor_mid VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xpnn1 plate s2 VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xpnn2 plate track VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xpip plate_b plate VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1
xpin plate_b plate VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1

* track phase, AND(s6, plate_b)
* The input TG must not start to open before the hold switch is off, or its
* signal-dependent charge reaches the hold node. The four long stages put
* the input TG edge about 0.45 ns after the hold edge at tt.
xtap1 track_nand s6 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtap2 track_nand plate_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xtan1 track_nand s6 tnand_mid VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xtan2 tnand_mid plate_b VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xtip1 track track_nand VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xtin1 track track_nand VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xtip2 track_b track VDDA VDDA sg13_lv_pmos w=12u l=0.13u ng=3
xtin2 track_b track VSSA VSSA sg13_lv_nmos w=6u l=0.13u ng=2

* input switches
* The PMOS well follows the input, which cuts its threshold near mid-rail
* at ss and 1.08 V. The well-to-plate junction can only forward-bias while
* the plate is driven to VCM, so no held charge is lost through it.
xinp_n VINP track platep VSSA sg13_lv_nmos w=20u l=0.13u ng=4
xinp_p VINP track_b platep VINP sg13_lv_pmos w=40u l=0.13u ng=8
xinn_n VINN track platen VSSA sg13_lv_nmos w=20u l=0.13u ng=4
xinn_p VINN track_b platen VINN sg13_lv_pmos w=40u l=0.13u ng=8

* plate-to-VCM switches
xplp_n platep plate VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xplp_p platep plate_b VCM VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xpln_n platen plate VCM VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xpln_p platen plate_b VCM VDDA sg13_lv_pmos w=8u l=0.13u ng=2

* hold switches, identical to the CDAC top-plate reset
* The PMOS well stays on VDDA. Tied to VCM it cut the threshold, but the
* well junction then leaked 1.3 mV/us off a hold node at 0.83 V at ff_hot.
xhsp_n HOLDP hold VCM VSSA sg13_lv_nmos w=8u l=0.13u ng=2
xhsp_p HOLDP hold_b VCM VDDA sg13_lv_pmos w=48u l=0.13u ng=8
xhsn_n HOLDN hold VCM VSSA sg13_lv_nmos w=8u l=0.13u ng=2
xhsn_p HOLDN hold_b VCM VDDA sg13_lv_pmos w=48u l=0.13u ng=8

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
* the capacitor, 1 fF a capacitor for its strap, and 5 fF to the input TG.
cpar_holdp HOLDP VSSA 30f
cpar_holdn HOLDN VSSA 30f
cpar_platep platep VSSA 25.5f
cpar_platen platen VSSA 25.5f

.ends sampler

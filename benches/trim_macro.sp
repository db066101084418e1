trim_macro: production trim on the whole macro, TEST entered mid-conversion

* The controller and the trim tester run in one co-simulation (trim_station),
* because ngspice takes one Icarus instance a run. TEST rises at clock 20
* (1187.5 ns, the edge at 0 ns being clock 1), at the start of cycle 7 of the
* first conversion, after 0.4 V has been sampled and C6 has switched. The
* inputs are shorted to the common mode 10 ns later. If TEST did not reset
* the hold nodes, every vote would read the held 0.4 V and the search would
* end at an end code. The tester waits 8 clocks after TEST and 2 after each
* trial code, because the bias is already up.
.param ten=100n trim=16 ttest={19 * 62.5e-9 + 10e-9}
* The votes only have to tell a trimmed comparator from a held 0.4 V, so the
* whole macro runs at the default reltol, as in the converter decks.
.options reltol=1e-3
.include harness.inc
.include macro.inc
vhalf half 0 pwl(0 0.2 {ttest} 0.2 {ttest + 1e-9} 0)

xfront VDDA 0 VDDD 0 VINP VINN REFP REFM VCM IBIAS CLK EN TESTT
+ TRIMT4 TRIMT3 TRIMT2 TRIMT1 TRIMT0 clk_r cmp_r
+ sample_q dacrst_q flip_q latch_q
+ rh6_q rh5_q rh4_q rh3_q rh2_q rh1_q rh0_q
+ rl6_q rl5_q rl4_q rl3_q rl2_q rl1_q rl0_q sar_front

ain [clk_r EN cmp_r] [clk_d en_d cmp_d] station_in
.model station_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
astation [clk_d en_d cmp_d]
+ [sample_d dacrst_d flip_d latch_d
+  rh6_d rh5_d rh4_d rh3_d rh2_d rh1_d rh0_d
+  rl6_d rl5_d rl4_d rl3_d rl2_d rl1_d rl0_d
+  q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d dtest_d
+  test_d t4_d t3_d t2_d t1_d t0_d done_d] station
.model station d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_station_midconversion.vvp"] delay=100p
aout [sample_d dacrst_d flip_d latch_d
+  rh6_d rh5_d rh4_d rh3_d rh2_d rh1_d rh0_d
+  rl6_d rl5_d rl4_d rl3_d rl2_d rl1_d rl0_d
+  q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d dtest_d
+  test_d t4_d t3_d t2_d t1_d t0_d done_d]
+ [sample_q dacrst_q flip_q latch_q
+  rh6_q rh5_q rh4_q rh3_q rh2_q rh1_q rh0_q
+  rl6_q rl5_q rl4_q rl3_q rl2_q rl1_q rl0_q
+  q7 q6 q5 q4 q3 q2 q1 q0 valid dtest_out
+  test_out tester4 tester3 tester2 tester1 tester0 done] station_out
.model station_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rtestt test_out TESTT 100
rtrimt4 tester4 TRIMT4 100
rtrimt3 tester3 TRIMT3 100
rtrimt2 tester2 TRIMT2 100
rtrimt1 tester1 TRIMT1 100
rtrimt0 tester0 TRIMT0 100

.tran 2n 4.8u uic

.control
set num_threads=1
save test_out done TRIMT4 TRIMT3 TRIMT2 TRIMT1 TRIMT0 xfront.holdp xfront.holdn
run
meas tran t_test when v(test_out)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let last = length(time) - 1
let code = 16 * (v(TRIMT4)[last] gt 0.6) + 8 * (v(TRIMT3)[last] gt 0.6) + 4 * (v(TRIMT2)[last] gt 0.6)
let code = code + 2 * (v(TRIMT1)[last] gt 0.6) + (v(TRIMT0)[last] gt 0.6)
let from_middle = abs(code - 15.5)
let test_us = t_test * 1e6
let done_us = t_done * 1e6
echo "searched_code = $&code"
echo "code_from_middle = $&from_middle"
echo "test_rise_us = $&test_us"
echo "done_us = $&done_us"
.endc
.end

* sar_ctrl through d_cosim (Icarus) with a constant comparator decision

.param vdd=1.2 tclk=62.5n

vclk clk 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
ven en 0 pwl(0 0 100n 0 100.1n {vdd})
vtest test 0 0
vcmp cmp 0 {vdd}

* Bridges
* XSPICE bridges default to 1 ns delays, so every delay is set here.
ain [clk en test cmp] [clk_d en_d test_d cmp_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

actrl [clk_d en_d test_d cmp_d]
+ [sample_d dacrst_d flip_d latch_d
+  rh6_d rh5_d rh4_d rh3_d rh2_d rh1_d rh0_d
+  rl6_d rl5_d rl4_d rl3_d rl2_d rl1_d rl0_d
+  d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+  dvalid_d dtest_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/sar_ctrl.vvp"] delay=10p

aout [sample_d dacrst_d flip_d latch_d rh6_d rl0_d d7_d d0_d dvalid_d dtest_d]
+ [sample dacrst flip latch rh6 rl0 d7 d0 dvalid dtest] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0.6
+ t_rise=100p t_fall=100p

.control
set num_threads=1
tran 100p 3u
meas tran t_dvalid when v(dvalid)=0.6 rise=1
meas tran t_sample_fall when v(sample)=0.6 fall=1
meas tran t_latch when v(latch)=0.6 rise=1
meas tran t_clk_fall when v(clk)=0.6 fall=1 from=1.2u
meas tran t_latch_fall when v(latch)=0.6 fall=1 from=1.2u
meas tran dout7 find v(d7) at=2.9u
meas tran rh6 find v(rh6) at=2.4u
meas tran dtest find v(dtest) at=2.9u
* en rises 55 ns before the edge that first samples it (156.25 ns)
let dvalid_edges = (t_dvalid - 156.25n) / 62.5n
print dvalid_edges
.endc
.end

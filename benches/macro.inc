* sar_adc: the whole macro, the analog core with the conversion control

* An XSPICE device such as the logic's d_cosim makes ngspice lower trtol to 1
* for the whole analog part. Every run of the macro keeps ngspice's analog
* default of 7 instead, which halves a converter run; at tt it moved one of
* the twelve codes by one (design notes, sign-off time).
.options xtrtol=7

.include ../analog/sar_core.spice

* Analog core with the logic's receivers and control drivers. Ports after the
* macro pins face the logic: its clock and decision inputs, then the register
* outputs that the drivers buffer.
.subckt sar_front VDDA VSSA VDDD VSSD VINP VINN REFP REFM VCM IBIAS CLK EN TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 clk_r cmp_r
+ sample_q dacrst_q flip_q latch_q
+ rh6_q rh5_q rh4_q rh3_q rh2_q rh1_q rh0_q
+ rl6_q rl5_q rl4_q rl3_q rl2_q rl1_q rl0_q

xcore VDDA VSSA VINP VINN REFP REFM VCM IBIAS EN TEST
+ SAMPLE DACRST FLIP LATCH
+ SEL_RH6 SEL_RH5 SEL_RH4 SEL_RH3 SEL_RH2 SEL_RH1 SEL_RH0
+ SEL_RL6 SEL_RL5 SEL_RL4 SEL_RL3 SEL_RL2 SEL_RL1 SEL_RL0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP sar_core

* receivers of the clock and the decision
xrclk clk_r CLK VDDD VSSD sg13g2_buf_1
xrcmp cmp_r CMP VDDD VSSD sg13g2_buf_1

* drivers of the analog controls
xdsample SAMPLE sample_q VDDD VSSD sg13g2_buf_2
xddacrst DACRST dacrst_q VDDD VSSD sg13g2_buf_2
xdflip FLIP flip_q VDDD VSSD sg13g2_buf_2
xdlatch LATCH latch_q VDDD VSSD sg13g2_buf_2
xdrh6 SEL_RH6 rh6_q VDDD VSSD sg13g2_buf_1
xdrh5 SEL_RH5 rh5_q VDDD VSSD sg13g2_buf_1
xdrh4 SEL_RH4 rh4_q VDDD VSSD sg13g2_buf_1
xdrh3 SEL_RH3 rh3_q VDDD VSSD sg13g2_buf_1
xdrh2 SEL_RH2 rh2_q VDDD VSSD sg13g2_buf_1
xdrh1 SEL_RH1 rh1_q VDDD VSSD sg13g2_buf_1
xdrh0 SEL_RH0 rh0_q VDDD VSSD sg13g2_buf_1
xdrl6 SEL_RL6 rl6_q VDDD VSSD sg13g2_buf_1
xdrl5 SEL_RL5 rl5_q VDDD VSSD sg13g2_buf_1
xdrl4 SEL_RL4 rl4_q VDDD VSSD sg13g2_buf_1
xdrl3 SEL_RL3 rl3_q VDDD VSSD sg13g2_buf_1
xdrl2 SEL_RL2 rl2_q VDDD VSSD sg13g2_buf_1
xdrl1 SEL_RL1 rl1_q VDDD VSSD sg13g2_buf_1
xdrl0 SEL_RL0 rl0_q VDDD VSSD sg13g2_buf_1
.ends sar_front

* The macro with its logic in d_cosim. The bridges stand for the logic's
* input pins and register outputs. The input bridge must have no dead band: a
* node passing through unknown gives Verilog two posedges (0 to x, x to 1),
* and the controller then counts every clock twice.
.subckt sar_adc VDDA VSSA VDDD VSSD VINP VINN REFP REFM VCM IBIAS CLK EN TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTEST

xfront VDDA VSSA VDDD VSSD VINP VINN REFP REFM VCM IBIAS CLK EN TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 clk_r cmp_r
+ sample_q dacrst_q flip_q latch_q
+ rh6_q rh5_q rh4_q rh3_q rh2_q rh1_q rh0_q
+ rl6_q rl5_q rl4_q rl3_q rl2_q rl1_q rl0_q sar_front

ain [clk_r EN TEST cmp_r] [clk_d en_d test_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

actrl [clk_d en_d test_d cmp_d]
+ [sample_d dacrst_d flip_d latch_d
+  rh6_d rh5_d rh4_d rh3_d rh2_d rh1_d rh0_d
+  rl6_d rl5_d rl4_d rl3_d rl2_d rl1_d rl0_d
+  q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d dtest_d] sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=100p

aout [sample_d dacrst_d flip_d latch_d
+  rh6_d rh5_d rh4_d rh3_d rh2_d rh1_d rh0_d
+  rl6_d rl5_d rl4_d rl3_d rl2_d rl1_d rl0_d
+  q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d dtest_d]
+ [sample_q dacrst_q flip_q latch_q
+  rh6_q rh5_q rh4_q rh3_q rh2_q rh1_q rh0_q
+  rl6_q rl5_q rl4_q rl3_q rl2_q rl1_q rl0_q
+  DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTEST] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sar_adc

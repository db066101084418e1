* sar_adc_cells: the whole macro with the conversion control as standard-cell
* transistors, from the netlist that make writes in build/synth

.include macro.inc
.include ../build/synth/sar_ctrl.spice

.subckt sar_adc_cells VDDA VSSA VDDD VSSD VINP VINN REFP REFM VCM IBIAS CLK EN TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTEST

xfront VDDA VSSA VDDD VSSD VINP VINN REFP REFM VCM IBIAS CLK EN TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 clk_r cmp_r
+ sample_q dacrst_q flip_q latch_q
+ rh6_q rh5_q rh4_q rh3_q rh2_q rh1_q rh0_q
+ rl6_q rl5_q rl4_q rl3_q rl2_q rl1_q rl0_q sar_front

xlogic VDDD VSSD clk_r EN TEST cmp_r
+ sample_q dacrst_q flip_q latch_q
+ rh6_q rh5_q rh4_q rh3_q rh2_q rh1_q rh0_q
+ rl6_q rl5_q rl4_q rl3_q rl2_q rl1_q rl0_q
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTEST sar_ctrl_cells
.ends sar_adc_cells

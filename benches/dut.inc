* the macro with its logic in d_cosim
.include macro.inc
xdut VDDA 0 VDDD 0 VINP VINN REFP REFM VCM IBIAS CLK EN TEST
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DTEST sar_adc


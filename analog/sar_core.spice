* sar_core: analog top of the SAR ADC macro

.subckt sar_core VDDA VSSA VINP VINN REFP REFM VCM IBIAS EN TEST
+ SAMPLE DACRST FLIP LATCH
+ SEL_RH6 SEL_RH5 SEL_RH4 SEL_RH3 SEL_RH2 SEL_RH1 SEL_RH0
+ SEL_RL6 SEL_RL5 SEL_RL4 SEL_RL3 SEL_RL2 SEL_RL1 SEL_RL0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP

* blocks
xsampler VDDA VSSA VINP VINN VCM SAMPLE EN HOLDP HOLDN sampler
xcdac VDDA VSSA REFP REFM VCM VINP VINN EN FLIP DACRST
+ SEL_RH6 SEL_RH5 SEL_RH4 SEL_RH3 SEL_RH2 SEL_RH1 SEL_RH0
+ SEL_RL6 SEL_RL5 SEL_RL4 SEL_RL3 SEL_RL2 SEL_RL1 SEL_RL0 DACP DACN cdac
* the flipped-around sampler inverts, so HOLDN carries +vin and drives the positive input
xcomparator VDDA VSSA HOLDN HOLDP DACP DACN FLIP LATCH TEST EN
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS CMP comparator
xbias VDDA VSSA IBIAS EN NBIAS bias

* estimated wire loads
* Hold and DAC nets run about 60 um from the arrays to the preamplifier on Metal2
* (0.1 fF/um); equal on all four so the attenuation stays matched.
cwire_holdp HOLDP VSSA 6f
cwire_holdn HOLDN VSSA 6f
cwire_dacp DACP VSSA 6f
cwire_dacn DACN VSSA 6f
cwire_nbias NBIAS VSSA 15f
cwire_cmp CMP VSSA 5f
cwire_latch LATCH VSSA 8f
cwire_flip FLIP VSSA 20f
cwire_sample SAMPLE VSSA 20f
cwire_dacrst DACRST VSSA 20f
* control lines cross the CDAC array, about 100 um each
cwire_selh6 SEL_RH6 VSSA 10f
cwire_selh5 SEL_RH5 VSSA 10f
cwire_selh4 SEL_RH4 VSSA 10f
cwire_selh3 SEL_RH3 VSSA 10f
cwire_selh2 SEL_RH2 VSSA 10f
cwire_selh1 SEL_RH1 VSSA 10f
cwire_selh0 SEL_RH0 VSSA 10f
cwire_sell6 SEL_RL6 VSSA 10f
cwire_sell5 SEL_RL5 VSSA 10f
cwire_sell4 SEL_RL4 VSSA 10f
cwire_sell3 SEL_RL3 VSSA 10f
cwire_sell2 SEL_RL2 VSSA 10f
cwire_sell1 SEL_RL1 VSSA 10f
cwire_sell0 SEL_RL0 VSSA 10f
.ends sar_core

* Preamplifier loads for the tests of scripts/load_ratio.py: W2 = 0.8 W1 with
* the left diode in two instances, the right cross-coupled load as m=2 and a
* continuation line, widths in other units
.subckt inv A Y VDDA VSSA
xmp Y A VDDA VDDA sg13_lv_pmos w=1u l=0.13u
.ends inv
.subckt comparator VDDA VSSA INP INN
xmdiodel1 outl outl vddp VDDA sg13_lv_pmos w=2.5u l=0.3u ng=2
xmdiodel2 outl outl vddp VDDA sg13_lv_pmos w=2500n l=300n ng=3
xmdioder outr outr vddp VDDA sg13_lv_pmos w=5e-6 l=0.3u ng=5
xmcrossl outl outr vddp VDDA sg13_lv_pmos w=4u l=0.3u ng=4
xmcrossr outr outl vddp VDDA sg13_lv_pmos
+ w=2u l=0.3u ng=2 m=2
xminl outl INP cs VSSA sg13_lv_nmos w=16u l=6u ng=2
xminr outr INN cs VSSA sg13_lv_nmos w=16u l=6u ng=2
.ends comparator

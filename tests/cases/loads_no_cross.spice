* Preamplifier loads for the tests of scripts/load_ratio.py: the right
* cross-coupled load is missing, so there is no cross-coupled pair
.subckt comparator VDDA VSSA INP INN
xmdiodel outl outl vddp VDDA sg13_lv_pmos w=5u l=0.3u ng=5
xmdioder outr outr vddp VDDA sg13_lv_pmos w=5u l=0.3u ng=5
xmcrossl outl outr vddp VDDA sg13_lv_pmos w=4u l=0.3u ng=4
.ends comparator

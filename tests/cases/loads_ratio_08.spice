* Preamplifier loads for the tests of scripts/load_ratio.py: W2 = 0.8 W1 on both sides
* (written by tests/cases/loads_cases.sh)
.subckt comparator VDDA VSSA INP INN
xmdiodel outl outl vddp VDDA sg13_lv_pmos w=5u l=0.3u ng=5
xmdioder outr outr vddp VDDA sg13_lv_pmos w=5u l=0.3u ng=5
xmcrossl outl outr vddp VDDA sg13_lv_pmos w=4u l=0.3u ng=4
xmcrossr outr outl vddp VDDA sg13_lv_pmos w=4u l=0.3u ng=4
* a diode-connected bias PMOS that is not a load
xmbias pbias pbias vddp VDDA sg13_lv_pmos w=0.875u l=1u ng=1
xmbleedl outl pbias vddp VDDA sg13_lv_pmos w=3u l=1u ng=5
xmbleedr outr pbias vddp VDDA sg13_lv_pmos w=3u l=1u ng=5
xminl outl INP cs VSSA sg13_lv_nmos w=16u l=6u ng=2
xminr outr INN cs VSSA sg13_lv_nmos w=16u l=6u ng=2
.ends comparator

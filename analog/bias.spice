* bias: IBIAS to the NBIAS mirror reference, with power-down

.subckt bias VDDA VSSA IBIAS EN NBIAS

xmenp enb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmenn enb EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

* pin switch, opened in power-down so the source collapses
xmsn IBIAS EN NBIAS VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xmsp IBIAS enb NBIAS VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* reference, the unit that the comparator tail copies
xmref NBIAS NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1

xmoff NBIAS enb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias

* Bench sources with the pin impedances of the architecture

* IBIAS: 1 uA into a PMOS mirror of kit devices, 1 pF at the pin.
* The mirror output collapses when the macro blocks the pin.
.subckt bench_ibias VDD OUT
iref ref 0 1u
xmref ref ref VDD VDD sg13_lv_pmos w=2u l=2u
xmout OUT ref VDD VDD sg13_lv_pmos w=2u l=2u
cpin OUT 0 1p
.ends bench_ibias

* reference or common-mode pin: 200 ohm with 2 pF at the pin
.subckt bench_ref OUT params: value=0.6
vsrc src 0 {value}
rsrc src OUT 200
cpin OUT 0 2p
.ends bench_ref

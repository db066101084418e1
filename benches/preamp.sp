preamp: hysteresis, gain, time constant and residue of the comparator preamplifier
.include ../analog/comparator.spice
.include ../analog/bias.spice
.include sources.inc

vsupply vdda 0 {vdd}
xibias vdda ibias bench_ibias
xvcm vcm_pin bench_ref value={vcm}
ven en_src 0 {vdd}
ren en_src en 100
xbias vdda 0 ibias en nbias bias

* The held inputs move by +-diff/2 around the VCM pin. The DAC sits at zero.
* The residue steps (+-0.3 V back to 1 mV) and a 2 mV step for the time
* constant come first, then the slow triangle.
vdiff diff 0 dc 0 pwl(0 0 0.5u 0 0.501u 0.3 1.5u 0.3 1.501u 1m 2.5u 1m
+ 2.501u -0.3 3.5u -0.3 3.501u 1m 4.5u 1m 4.501u -1m 5.5u -1m 6u 0
+ 11u 5m 31u -5m 51u 5m 56u 0)
einp inp_src vcm_pin diff 0 0.5
einn inn_src vcm_pin diff 0 -0.5
rinp inp_src inp 500
rinn inn_src inn 500
rdacp vcm_pin dacp 500
rdacn vcm_pin dacn 500
cinp inp 0 1p
cinn inn 0 1p
cdacp dacp 0 1p
cdacn dacn 0 1p

* static controls, trim code 16
* One strobe at the start settles the set-reset latch, which the operating
* point leaves metastable. Two more fall where the residue steps back, as the
* strobe of the previous decision falls at the clock edge that steps the DAC
* in a conversion, so the output equaliser fires there too. The latch is
* otherwise held in reset.
vflip flip_src 0 0
rflip flip_src flip 100
vlatch latch_src 0 pwl(0 0 0.2u 0 0.2005u {vdd} 0.25u {vdd} 0.2505u 0
+ 1.4695u 0 1.47u {vdd} 1.5005u {vdd} 1.501u 0 3.4695u 0 3.47u {vdd} 3.5005u {vdd} 3.501u 0)
rlatch latch_src latch 100
vt4 t4_src 0 {vdd}
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src t4 100
rt3 t3_src t3 100
rt2 t2_src t2 100
rt1 t1_src t1 100
rt0 t0_src t0 100

xdut vdda 0 inp inn dacp dacn flip latch 0 en t4 t3 t2 t1 t0 nbias cmp comparator
xload cmp_load cmp vdda 0 sg13g2_inv_1
ccmp cmp 0 5f

.control
set num_threads=1

* gain at the zero crossing from a DC sweep
dc vdiff -6m 6m 0.01m
let vo = v(xdut.outr) - v(xdut.outl)
let slope = deriv(vo)
meas dc zero_dc find v(diff) when vo=0
meas dc gain_dc find slope when vo=0
let offset_mv = 1000*zero_dc
set gain_value = $&gain_dc
set offset_value = $&offset_mv

tran 0.05n 5.5u 0 0.2n
let vo = v(xdut.outr) - v(xdut.outl)

* residue 23 ns after each full-scale step, against the settled output
meas tran vo_after_pos find vo at=1.524u
meas tran vo_settled_pos find vo at=2.49u
meas tran vo_after_neg find vo at=3.524u
meas tran vo_settled_neg find vo at=4.49u
let residue_pos = abs(vo_after_pos - vo_settled_pos)
let residue_neg = abs(vo_after_neg - vo_settled_neg)
let residue_mv = 1000*max(residue_pos, residue_neg)/$gain_value

* time constant from the decay of the 2 mV step between 5 and 15 ns
meas tran vo_end find vo at=5.49u
meas tran vo_5 find vo at=4.506u
meas tran vo_15 find vo at=4.516u
let tau_ns = 10/ln((vo_5 - vo_end)/(vo_15 - vo_end))
set residue_value = $&residue_mv
set tau_value = $&tau_ns

tran 10n 56u 0 10n
let vo = v(xdut.outr) - v(xdut.outl)
let gain = $gain_value
let offset_mv = $offset_value
let residue_mv = $residue_value
let tau_ns = $tau_value

* hysteresis from the up and down zero crossings of the triangle
meas tran down_cross find v(diff) when vo=0 fall=1 from=11u to=31u
meas tran up_cross find v(diff) when vo=0 rise=1 from=31u to=51u
let hysteresis_mv = 1000*abs(up_cross - down_cross)

* supply current over the slow sweep, latch idle
meas tran supply_avg avg i(vsupply) from=7u to=51u
let supply_ua = -1e6*supply_avg

echo "gain = $&gain"
echo "tau_ns = $&tau_ns"
echo "residue_mv = $&residue_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_code16_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
.endc
.end

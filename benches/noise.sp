noise: input-referred noise estimate of the comparator preamplifier
.include ../analog/comparator.spice
.include ../analog/bias.spice
.include sources.inc

vsupply vdda 0 {vdd}
xibias vdda ibias bench_ibias
xvcm vcm_pin bench_ref value={vcm}
ven en_src 0 {vdd}
ren en_src en 100
xbias vdda 0 ibias en nbias bias

* held inputs at VCM +- diff/2, DAC at zero, trim code 16, latch in reset
vdiff diff 0 dc 0 ac 1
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

vflip flip_src 0 0
rflip flip_src flip 100
vlatch latch_src 0 0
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

.options sparse

.control
set num_threads=1

* Estimate only: .noise of the preamplifier at its operating point, without
* the clocked latch. The output noise between 1 kHz and 10 GHz (the whole
* single-pole roll-off of the preamplifier) is referred to the input by the
* low-frequency gain.
noise v(xdut.outr, xdut.outl) vdiff dec 20 1k 10g
setplot noise1
let gain_lf = abs(onoise_spectrum[0]/inoise_spectrum[0])
let output_rms = noise2.onoise_total
let noise_uv_rms = 1e6*output_rms/gain_lf
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_gain = $&gain_lf"
.endc
.end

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

* Held inputs at VCM +- diff/2 and the DAC at VCM +- dac/2, trim code 16,
* latch in reset. The levels start at mid-scale and the control section moves
* them to the offset bench's large-residue windows.
.param hold_level=0 dac_level=0 flipped=0
vdiff diff 0 dc {hold_level} ac 1
einp inp_src vcm_pin diff 0 0.5
einn inn_src vcm_pin diff 0 -0.5
rinp inp_src inp 500
rinn inn_src inn 500
vdac dac 0 dc {dac_level}
edacp dacp_src vcm_pin dac 0 0.5
edacn dacn_src vcm_pin dac 0 -0.5
rdacp dacp_src dacp 500
rdacn dacn_src dacn 500
cinp inp 0 1p
cinn inn 0 1p
cdacp dacp 0 1p
cdacn dacn 0 1p

vflip flip_src 0 {flipped * vdd}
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
* low-frequency gain. At +-0.45 V only the driven pair conducts, and most
* decisions of a conversion are made there, so the largest of the three
* levels is the figure held to the budget.

* mid-scale
noise v(xdut.outr, xdut.outl) vdiff dec 20 1k 10g
let gain = abs(noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0])
let level_uv_rms = 1e6*noise2.onoise_total/gain
set mid_gain = $&gain
set mid_uv_rms = $&level_uv_rms

* +0.45 V, FLIP low
alterparam hold_level=0.45
alterparam dac_level=0.45
reset
noise v(xdut.outr, xdut.outl) vdiff dec 20 1k 10g
let gain = abs(noise3.onoise_spectrum[0]/noise3.inoise_spectrum[0])
let level_uv_rms = 1e6*noise4.onoise_total/gain
set top_gain = $&gain
set top_uv_rms = $&level_uv_rms

* -0.45 V, FLIP high, which crosses the DAC inputs
alterparam hold_level=-0.45
alterparam flipped=1
reset
noise v(xdut.outr, xdut.outl) vdiff dec 20 1k 10g
let gain = abs(noise5.onoise_spectrum[0]/noise5.inoise_spectrum[0])
let level_uv_rms = 1e6*noise6.onoise_total/gain
set bottom_gain = $&gain
set bottom_uv_rms = $&level_uv_rms

let noise_uv_rms = $mid_uv_rms
if $top_uv_rms > noise_uv_rms
  let noise_uv_rms = $top_uv_rms
end
if $bottom_uv_rms > noise_uv_rms
  let noise_uv_rms = $bottom_uv_rms
end
echo "noise_mid_uv_rms = $mid_uv_rms"
echo "noise_top_uv_rms = $top_uv_rms"
echo "noise_bottom_uv_rms = $bottom_uv_rms"
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_gain = $mid_gain"
echo "noise_top_gain = $top_gain"
echo "noise_bottom_gain = $bottom_gain"
.endc
.end

sampling: sampler and CDAC, aperture, tracking, hold-to-DAC match and DAC settling

.include ../analog/sampler.spice
.include ../analog/cdac.spice
.include ../analog/comparator.spice
.include ../analog/bias.spice
.include ../analog/sar_core.spice
.include sources.inc

* supplies and references
vdda vdda 0 {vdd}
xibias vdda ibias bench_ibias
xrefp refp bench_ref value={vrefp}
xrefm refm bench_ref value={vrefm}
xvcm vcm bench_ref value={vcm}

* inputs through 500 ohm
* Small steps at 0.3, 0.6 and 0.9 V time the tracking, then VCM for the
* zero sample, 0.3 V differential for the gain, and a 4 mV/ns differential
* ramp through the last sampling edge for the aperture. Both inputs sit
* cm_offset above these levels. The settling windows in benches/measure.py
* (TRACK_STEPS, DAC_STEP) follow the step times here and in SEL_RH6 below, so
* the two must change together.
.param cm_offset=0
vcm_offset cm_shift 0 {cm_offset}
vlevel level 0 pwl(0 0.3 50n 0.3 50.1n 0.31 150n 0.31 151n 0.6 200n 0.6 200.1n 0.61
+ 300n 0.61 301n 0.9 350n 0.9 350.1n 0.89 400n 0.89 401n 0.6 850n 0.6 851n 0.75
+ 1200n 0.75 1201n 0.4 1400n 0.4 1560n 0.72)
evinp_src inp_src 0 vol={v(level) + cm_offset}
evinn_src inn_src 0 vol={2*vcm - v(level) + cm_offset}
rinp inp_src vinp 500
rinn inn_src vinn 500

* controls through 100 ohm, 1 ns edges
vsample_src sample_src 0 pwl(0 {vdd} 500n {vdd} 501n 0 800n 0 801n {vdd}
+ 1100n {vdd} 1101n 0 1250n 0 1251n {vdd} 1500n {vdd} 1501n 0)
rsample sample_src sample 100
rdacrst sample_src dacrst 100
vsel_rh6_src sel_rh6_src 0 pwl(0 0 560n 0 561n {vdd} 620n {vdd} 621n 0)
rsel_rh6 sel_rh6_src sel_rh6 100
vsel_rl6_src sel_rl6_src 0 pwl(0 0 680n 0 681n {vdd} 740n {vdd} 741n 0)
rsel_rl6 sel_rl6_src sel_rl6 100
vflip_src flip_src 0 pwl(0 0 640n 0 641n {vdd} 760n {vdd} 761n 0)
rflip flip_src flip 100
rsel_rh5 0 sel_rh5 100
rsel_rh4 0 sel_rh4 100
rsel_rh3 0 sel_rh3 100
rsel_rh2 0 sel_rh2 100
rsel_rh1 0 sel_rh1 100
rsel_rh0 0 sel_rh0 100
rsel_rl5 0 sel_rl5 100
rsel_rl4 0 sel_rl4 100
rsel_rl3 0 sel_rl3 100
rsel_rl2 0 sel_rl2 100
rsel_rl1 0 sel_rl1 100
rsel_rl0 0 sel_rl0 100

* comparator controls, trim code 16
* The hold and DAC pairs see the comparator's own input gates, with the tail
* and outputs at their operating point, and FLIP swaps its DAC crossbar as in
* a conversion. One strobe settles the set-reset latch, which the operating
* point leaves metastable. The latch then idles in reset.
vlatch_src latch_src 0 pwl(0 0 10n 0 10.5n {vdd} 20n {vdd} 20.5n 0)
rlatch latch_src latch 100
ven en 0 {vdd}
vtest test 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* analog core
xcore vdda 0 vinp vinn refp refm vcm ibias en test sample dacrst flip latch
+ sel_rh6 sel_rh5 sel_rh4 sel_rh3 sel_rh2 sel_rh1 sel_rh0
+ sel_rl6 sel_rl5 sel_rl4 sel_rl3 sel_rl2 sel_rl1 sel_rl0
+ trim4 trim3 trim2 trim1 trim0 cmp sar_core

.control
set num_threads=1
save v(sample) v(vcm) v(vinp) v(vinn) v(xcore.xsampler.platep) v(cm_shift)
save v(xcore.holdp) v(xcore.holdn) v(xcore.dacp) v(xcore.dacn)
* A 200 ps maximum step puts the tracking times within 0.2% of a 50 ps run
* (tt, schematic) in a third less time than 100 ps.
tran 20p 1560n 0 200p

* tracking and DAC settling, measured by benches/measure.py settling
meas tran shift find v(cm_shift) at=1n
let plate = v(xcore.xsampler.platep) - shift
let dac = v(xcore.dacp) - v(xcore.dacn)
set wr_singlescale
set wr_vecnames
wrdata sampling.txt plate dac

* zero sample
meas tran holdp0 find v(xcore.holdp) at=540n
meas tran holdn0 find v(xcore.holdn) at=540n
meas tran dacp0 find v(xcore.dacp) at=540n
meas tran dacn0 find v(xcore.dacn) at=540n
let cm_diff_mv = ((holdp0 + holdn0)/2 - (dacp0 + dacn0)/2)*1e3
let cm_match_mv = abs(cm_diff_mv)
meas tran vcm0 find v(vcm) at=540n
let hold_cm_mv = ((holdp0 + holdn0)/2 - vcm0)*1e3
let cm_offset_mv = shift*1e3
let hold_zero = holdp0 - holdn0
let dac_zero = dacp0 - dacn0

* DAC step, SEL_RH6 with FLIP low
* The step saturates the preamplifier, and the slow recovery of its tail and
* bleeder bias reaches the top plates through the input gates for tens of
* nanoseconds at ss_cold. The settling time includes it.
meas tran dac_rh6_p find v(xcore.dacp) at=600n
meas tran dac_rh6_n find v(xcore.dacn) at=600n
let dac_rh6 = dac_rh6_p - dac_rh6_n
let dac_step = dac_rh6 - dac_zero

* DAC step, SEL_RL6 with FLIP high
meas tran dac_flip0_p find v(xcore.dacp) at=675n
meas tran dac_flip0_n find v(xcore.dacn) at=675n
let dac_flip0 = dac_flip0_p - dac_flip0_n
meas tran dac_rl6_p find v(xcore.dacp) at=720n
meas tran dac_rl6_n find v(xcore.dacn) at=720n
let dac_rl6 = dac_rl6_p - dac_rl6_n
let flip_step = dac_rl6 - dac_flip0
let flip_gain_ratio = flip_step/dac_step
let flip_rail_mv = (dac_flip0 - dac_zero)*1e3

* held gain against the DAC gain
meas tran hold_diff_p find v(xcore.holdp) at=1140n
meas tran hold_diff_n find v(xcore.holdn) at=1140n
let hold_diff = hold_diff_p - hold_diff_n
let hold_gain = -(hold_diff - hold_zero)/0.3
let dac_gain = dac_step/0.3
let gain_ratio = hold_gain/dac_gain

* aperture from the ramp
meas tran sample_high find v(sample) at=1490n
let sample_half = sample_high/2
meas tran t_sample when v(sample)=$&sample_half fall=1 from=1490n to=1510n
meas tran hold_ramp_p find v(xcore.holdp) at=1550n
meas tran hold_ramp_n find v(xcore.holdn) at=1550n
let hold_ramp = hold_ramp_p - hold_ramp_n
let vin_sampled = -(hold_ramp - hold_zero)/hold_gain
let t_effective = 1500n + vin_sampled/4e6
let aperture_ns = (t_effective - t_sample)*1e9

echo "aperture_ns = $&aperture_ns"
echo "cm_diff_mv = $&cm_diff_mv"
echo "cm_match_mv = $&cm_match_mv"
echo "cm_offset_mv = $&cm_offset_mv"
echo "hold_cm_mv = $&hold_cm_mv"
echo "gain_ratio = $&gain_ratio"
echo "hold_gain = $&hold_gain"
echo "dac_gain = $&dac_gain"
echo "flip_gain_ratio = $&flip_gain_ratio"
echo "flip_rail_mv = $&flip_rail_mv"
.endc

.end

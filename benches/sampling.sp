sampling: sampler and CDAC, aperture, tracking, hold-to-DAC match, DAC settling and the rail exchange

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
* zero sample, +0.3 V differential for the gain and the plain C6 step, -0.3 V
* differential for the exchange, and a 4 mV/ns differential ramp through the
* last sampling edge for the aperture. Both inputs sit cm_offset above these
* levels. The windows in benches/measure.py (TRACK_STEPS, DAC_STEP,
* EXCHANGE) follow the step times here and in the controls below, so the two
* must change together.
.param cm_offset=0
vcm_offset cm_shift 0 {cm_offset}
vlevel level 0 pwl(0 0.3 50n 0.3 50.1n 0.31 150n 0.31 151n 0.6 200n 0.6 200.1n 0.61
+ 300n 0.61 301n 0.9 350n 0.9 350.1n 0.89 400n 0.89 401n 0.6 625n 0.6 626n 0.75
+ 1062.5n 0.75 1063.5n 0.45 1500n 0.45 1501n 0.4 1650n 0.4 1810n 0.72)
evinp_src inp_src 0 vol={v(level) + cm_offset}
evinn_src inn_src 0 vol={2*vcm - v(level) + cm_offset}
rinp inp_src vinp 500
rinn inn_src vinn 500

* controls through 100 ohm, 1 ns edges
* Every edge falls on the controller's 16 MHz clock (rising edges at
* multiples of 62.5 ns, LATCH in the low phase). The zero sample (edge at
* 500 ns) steps C6 a cycle later with the latch idle, for the settling time
* and the DAC gain. The two large samples then run cycles 4 to 6 of a
* conversion: the d7 strobe at the full residue, the unused strobe of cycle
* 5 with FLIP raised at its start after -0.3 V, and C6 switched at the start
* of cycle 6, toward RH after +0.3 V sampled at 875 ns and toward RL after
* -0.3 V sampled at 1312.5 ns. Each step is read just before the cycle 6
* strobe, where the conversion decides d6.
vsample_src sample_src 0 pwl(0 {vdd} 500n {vdd} 501n 0 625n 0 626n {vdd}
+ 875n {vdd} 876n 0 1062.5n 0 1063.5n {vdd} 1312.5n {vdd} 1313.5n 0
+ 1500n 0 1501n {vdd} 1750n {vdd} 1751n 0)
rsample sample_src sample 100
rdacrst sample_src dacrst 100
vsel_rh6_src sel_rh6_src 0 pwl(0 0 562.5n 0 563.5n {vdd} 625n {vdd} 626n 0
+ 1000n 0 1001n {vdd} 1062.5n {vdd} 1063.5n 0)
rsel_rh6 sel_rh6_src sel_rh6 100
vsel_rl6_src sel_rl6_src 0 pwl(0 0 1437.5n 0 1438.5n {vdd} 1500n {vdd} 1501n 0)
rsel_rl6 sel_rl6_src sel_rl6 100
vflip_src flip_src 0 pwl(0 0 1375n 0 1376n {vdd} 1500n {vdd} 1501n 0)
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
* a conversion. The strobe at 10 ns settles the set-reset latch, which the
* operating point leaves metastable.
vlatch_src latch_src 0 pwl(0 0 10n 0 10.5n {vdd} 20n {vdd} 20.5n 0
+ 906.25n 0 907.25n {vdd} 937.5n {vdd} 938.5n 0 968.75n 0 969.75n {vdd} 1000n {vdd} 1001n 0
+ 1031.25n 0 1032.25n {vdd} 1062.5n {vdd} 1063.5n 0
+ 1343.75n 0 1344.75n {vdd} 1375n {vdd} 1376n 0 1406.25n 0 1407.25n {vdd} 1437.5n {vdd} 1438.5n 0
+ 1468.75n 0 1469.75n {vdd} 1500n {vdd} 1501n 0)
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

* The operating point at ss_cold with the extracted comparator failed every
* gmin and source step and ended in NaN. A 1 Tohm shunt on every node lets
* dynamic gmin stepping finish. It leaks 0.6 pA from a hold node, under a
* microvolt over the whole run.
.options rshunt=1e12

.control
set num_threads=1
save v(sample) v(vcm) v(vinp) v(vinn) v(xcore.xsampler.platep) v(cm_shift)
save v(xcore.holdp) v(xcore.holdn) v(xcore.dacp) v(xcore.dacn)
* A 200 ps maximum step puts the tracking times within 0.2% of a 50 ps run
* (tt, schematic) in a third less time than 100 ps.
tran 20p 1810n 0 200p

* tracking, DAC settling and the shift across the exchange, measured by
* benches/measure.py settling
meas tran shift find v(cm_shift) at=1n
let plate = v(xcore.xsampler.platep) - shift
let dac = v(xcore.dacp) - v(xcore.dacn)
set wr_singlescale
set wr_vecnames
wrdata sampling.txt plate dac

* zero sample, 40 ns after the sampling edge as for the gain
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
meas tran dac_rh6_p find v(xcore.dacp) at=602.5n
meas tran dac_rh6_n find v(xcore.dacn) at=602.5n
let dac_rh6 = dac_rh6_p - dac_rh6_n
let dac_step = dac_rh6 - dac_zero

* C6 steps in cycle 6, toward RH after +0.3 V and toward RL with FLIP high
* after -0.3 V
meas tran dac_plain0_p find v(xcore.dacp) at=999.5n
meas tran dac_plain0_n find v(xcore.dacn) at=999.5n
meas tran dac_plain1_p find v(xcore.dacp) at=1031n
meas tran dac_plain1_n find v(xcore.dacn) at=1031n
let plain_step = (dac_plain1_p - dac_plain1_n) - (dac_plain0_p - dac_plain0_n)
meas tran dac_before_flip_p find v(xcore.dacp) at=1374.5n
meas tran dac_before_flip_n find v(xcore.dacn) at=1374.5n
meas tran dac_flip0_p find v(xcore.dacp) at=1437n
meas tran dac_flip0_n find v(xcore.dacn) at=1437n
meas tran dac_rl6_p find v(xcore.dacp) at=1468.5n
meas tran dac_rl6_n find v(xcore.dacn) at=1468.5n
let dac_flip0 = dac_flip0_p - dac_flip0_n
let dac_rl6 = dac_rl6_p - dac_rl6_n
let flip_step = dac_rl6 - dac_flip0
let flip_gain_ratio = flip_step/plain_step
let plain_step_mv = plain_step*1e3
* What the exchange leaves at the d6 strobe: the two samples are held with
* equal magnitude, so the flipped DAC difference should end where the plain
* one does.
let flip_at_d6_mv = (dac_rl6 - (dac_plain1_p - dac_plain1_n))*1e3
let flip_rail_mv = (dac_flip0 - (dac_before_flip_p - dac_before_flip_n))*1e3

* held gain against the DAC gain
* The hold nodes drift for tens of nanoseconds at ss_cold as the saturated
* preamplifier recovers, so both samples are read 40 ns after their edge,
* here in the d7 strobe.
meas tran hold_diff_p find v(xcore.holdp) at=915n
meas tran hold_diff_n find v(xcore.holdn) at=915n
let hold_diff = hold_diff_p - hold_diff_n
let hold_gain = -(hold_diff - hold_zero)/0.3
let dac_gain = dac_step/0.3
let gain_ratio = hold_gain/dac_gain

* aperture from the ramp
meas tran sample_high find v(sample) at=1740n
let sample_half = sample_high/2
meas tran t_sample when v(sample)=$&sample_half fall=1 from=1740n to=1760n
meas tran hold_ramp_p find v(xcore.holdp) at=1800n
meas tran hold_ramp_n find v(xcore.holdn) at=1800n
let hold_ramp = hold_ramp_p - hold_ramp_n
let vin_sampled = -(hold_ramp - hold_zero)/hold_gain
let t_effective = 1750n + vin_sampled/4e6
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
echo "plain_step_mv = $&plain_step_mv"
echo "flip_at_d6_mv = $&flip_at_d6_mv"
echo "flip_rail_mv = $&flip_rail_mv"
.endc

.end

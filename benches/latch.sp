latch: decision time of the comparator for 0.25 LSB beyond its threshold
.include ../analog/comparator.spice
.include ../analog/bias.spice
.include sources.inc

vsupply vdda 0 {vdd}
xibias vdda ibias bench_ibias
xvcm vcm_pin bench_ref value={vcm}
ven en_src 0 {vdd}
ren en_src en 100
xbias vdda 0 ibias en nbias bias

* Held inputs at VCM +- diff/2, DAC at zero. diff is the threshold (set from
* the DC sweep) plus a pattern of -20 mV, +1.17 mV, +20 mV and -1.17 mV, one
* value a clock cycle, each reached 8 ns into the cycle as the DAC would be.
vthreshold diff pattern dc 0
vpattern pattern 0 dc 0 pwl(0 -20m 62.5n -20m 70.5n 1.17m 125n 1.17m 133n 20m
+ 187.5n 20m 195.5n -1.17m 260n -1.17m)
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

* LATCH high for the second half of each 62.5 ns cycle, trim code 16
vflip flip_src 0 0
rflip flip_src flip 100
vlatch latch_src 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)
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

* threshold of the preamplifier at this corner
dc vthreshold -10m 10m 10u
let vo = v(xdut.outr) - v(xdut.outl)
meas dc threshold find v(diff) when vo=0
alter vthreshold dc = $&threshold
let threshold_mv = 1000*threshold
set threshold_value = $&threshold_mv

tran 0.02n 260n
let half = v(vdda)[0]/2
meas tran strobe_rise when v(latch)=$&half rise=2
meas tran cmp_rise when v(cmp)=$&half rise=1 from=62.5n to=125n
meas tran strobe_fall when v(latch)=$&half rise=4
meas tran cmp_fall when v(cmp)=$&half fall=1 from=187.5n to=250n
let delay_rise_ns = 1e9*(cmp_rise - strobe_rise)
let delay_fall_ns = 1e9*(cmp_fall - strobe_fall)
let decision_ns = max(delay_rise_ns, delay_fall_ns)
let threshold_mv = $threshold_value

echo "decision_ns = $&decision_ns"
echo "decision_rise_ns = $&delay_rise_ns"
echo "decision_fall_ns = $&delay_fall_ns"
echo "threshold_mv = $&threshold_mv"
.endc
.end

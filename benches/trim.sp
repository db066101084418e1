trim: input-referred offset of the comparator at every trim code
.include ../analog/comparator.spice
.include ../analog/bias.spice
.include sources.inc

vsupply vdda 0 {vdd}
xibias vdda ibias bench_ibias
xvcm vcm_pin bench_ref value={vcm}
ven en_src 0 {vdd}
ren en_src en 100
xbias vdda 0 ibias en nbias bias

* held inputs at VCM +- diff/2, DAC at zero
vdiff diff 0 dc 0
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
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src t4 100
rt3 t3_src t3 100
rt2 t2_src t2 100
rt1 t1_src t1 100
rt0 t0_src t0 100
vtest test_src 0 0
rtest test_src test 100

xdut vdda 0 inp inn dacp dacn flip latch test en t4 t3 t2 t1 t0 nbias cmp comparator
xload cmp_load cmp vdda 0 sg13g2_inv_1
ccmp cmp 0 5f

.control
set num_threads=1

* The offset of a code is the held-input difference at which the two
* preamplifier outputs are equal, interpolated in a 20 uV sweep over +-1 mV.
* Codes 0 and 1 find the window with a 2 mV sweep over +-100 mV, whatever the
* step, and each later code centres it on the line through the two codes
* below. A step that differs from the last by more than 1 mV leaves the
* window, and the failed measure voids the run. The trim inputs are set with
* alter, which needs no reset.
let offset = vector(32)
let test_offset = vector(2)
let window = vector(2)
let high = @vsupply[dc]
let code = 0
while code < 34
  let trim = code
  if code > 31
    let trim = code - 17
  end
  let level = floor(trim/16)*high
  alter vt4 dc = $&level
  let level = (floor(trim/8) - 2*floor(trim/16))*high
  alter vt3 dc = $&level
  let level = (floor(trim/4) - 2*floor(trim/8))*high
  alter vt2 dc = $&level
  let level = (floor(trim/2) - 2*floor(trim/4))*high
  alter vt1 dc = $&level
  let level = (trim - 2*floor(trim/2))*high
  alter vt0 dc = $&level
  if code eq 32
    alter vtest dc = $&high
  end
  if code < 2
    dc vdiff -100m 100m 2m
    let vo = v(xdut.outr) - v(xdut.outl)
    meas dc coarse find v(diff) when vo=0
    let window[0] = coarse
    destroy
  else
    if code < 32
      let window[0] = 1e-3*(2*offset[code - 1] - offset[code - 2])
    else
      let window[0] = 1e-3*(offset[trim] - (offset[16] - offset[15])/2)
    end
  end
  let start = window[0] - 1e-3
  let stop = window[0] + 1e-3
  dc vdiff $&start $&stop 20u
  let vo = v(xdut.outr) - v(xdut.outl)
  meas dc zero find v(diff) when vo=0
  if code < 32
    let offset[code] = 1000*zero
  else
    let test_offset[code - 32] = 1000*zero
  end
  destroy
  let code = code + 1
end

* half step of test mode, at codes 15 and 16
let half_low = offset[15] - test_offset[0]
let half_high = offset[16] - test_offset[1]
let half_step_mv = (half_low + half_high)/2
let half_step_ratio = 2*half_step_mv/(offset[16] - offset[15])

let untrimmed_mv = (offset[15] + offset[16])/2
let range_low = abs(offset[0] - untrimmed_mv)
let range_high = abs(offset[31] - untrimmed_mv)
let range_mv = min(range_low, range_high)
let step = offset[1] - offset[0]
let step_mv = abs(step)
let min_step_mv = abs(step)
let k = 0
while k < 31
  let step = offset[k+1] - offset[k]
  if abs(step) > step_mv
    let step_mv = abs(step)
  end
  if abs(step) < min_step_mv
    let min_step_mv = abs(step)
  end
  let k = k + 1
end

echo "range_mv = $&range_mv"
echo "step_mv = $&step_mv"
echo "min_step_mv = $&min_step_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "half_step_mv = $&half_step_mv"
echo "half_step_ratio = $&half_step_ratio"
let k = 0
foreach name 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = offset[k]
  echo "offset_{$name}_mv = $&value"
  if k < 31
    let value = offset[k+1] - offset[k]
    echo "step_{$name}_mv = $&value"
  end
  let k = k + 1
end
.endc
.end

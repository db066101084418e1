power: macro power at 1 MS/s, logic as standard-cell transistors

* Two conversions after the wake conversion are averaged, from one sampling
* edge to the sampling edge two conversions later. The input is a DC level,
* so reference charge is that of a typical code (162, 0.16 V).
.param ten=100n tfirst={ten + 0.9e-6} trim=16 level=0.16
* The whole macro runs at the default reltol to keep the run short. With the
* logic as transistors a 2 ns output step (which caps the internal step) ran
* into "timestep too small" at the REFP pin during the wake, at reltol 1e-3
* and 1e-4 alike, so this deck keeps 0.5 ns.
.options reltol=1e-3 gmin=1e-12 chgtol=1e-16
.include harness.inc
.include dut_cells.inc
vhalf half 0 {level / 2}
.tran 0.5n {tfirst + 3.1e-6} uic

.control
set num_threads=1
save i(vvdda) i(vvddd) i(v.xrefp.vsrc) i(v.xrefm.vsrc) i(v.xvcm.vsrc) dvalid vdda xrefp.src xrefm.src xvcm.src
run
meas tran tstart when v(dvalid)=0.6 rise=1
let t1 = tstart + 0.25e-6
let t2 = t1 + 2e-6
meas tran ivdda avg i(vvdda) from=$&t1 to=$&t2
meas tran ivddd avg i(vvddd) from=$&t1 to=$&t2
meas tran irefp avg i(v.xrefp.vsrc) from=$&t1 to=$&t2
meas tran irefm avg i(v.xrefm.vsrc) from=$&t1 to=$&t2
meas tran ivcm avg i(v.xvcm.vsrc) from=$&t1 to=$&t2
meas tran supply find v(vdda) at=$&t1
meas tran vrefp find v(xrefp.src) at=$&t1
meas tran vrefm find v(xrefm.src) at=$&t1
meas tran vcm find v(xvcm.src) at=$&t1
* Sources report the current into their positive node, so delivered power is
* minus voltage times current. IBIAS is counted as 1 uA from the supply.
let analog_uw = -ivdda * supply * 1e6
let logic_uw = -ivddd * supply * 1e6
let references_uw = -(irefp * vrefp + irefm * vrefm + ivcm * vcm) * 1e6
let bias_uw = supply
let total = analog_uw + logic_uw + references_uw + bias_uw
echo "total_uw = $&total"
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "references_uw = $&references_uw"
.endc
.end

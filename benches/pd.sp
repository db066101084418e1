pd: analog power-down current, enable low

* EN stays low. Currents are averaged over the last microsecond of a
* transient, because a failed operating point would leave latches undecided.
.param ten=1 trim=16
* The whole macro runs at the default reltol to keep the run short. Benches
* that resolve fractions of a millivolt keep the configuration's 1e-4.
.options reltol=1e-3
.include harness.inc
.include dut.inc
vhalf half 0 0.1
.tran 1n 3u uic

.control
set num_threads=1
save i(vvdda) i(v.xrefp.vsrc) i(v.xrefm.vsrc) i(v.xvcm.vsrc)
run
meas tran ivdda avg i(vvdda) from=2u to=3u
meas tran irefp avg i(v.xrefp.vsrc) from=2u to=3u
meas tran irefm avg i(v.xrefm.vsrc) from=2u to=3u
meas tran ivcm avg i(v.xvcm.vsrc) from=2u to=3u
let current = (abs(ivdda) + abs(irefp) + abs(irefm) + abs(ivcm)) * 1e6
let vdda_ua = abs(ivdda) * 1e6
let refs_ua = (abs(irefp) + abs(irefm) + abs(ivcm)) * 1e6
echo "current_ua = $&current"
echo "vdda_ua = $&vdda_ua"
echo "references_ua = $&refs_ua"
.endc
.end

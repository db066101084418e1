transfer: 32 DC levels over the full scale at the typical corner

* First sampling edge 1.0 us after EN: 2 synchroniser and 8 wake cycles,
* then 4 tracking cycles. TRIM 16 is the code next to zero correction.
.param ten=100n tfirst={ten + 0.9e-6} trim=16
* The whole macro runs at the default reltol to keep the run short. Benches
* that resolve fractions of a millivolt keep the configuration's 1e-4.
.options reltol=1e-3
.include harness.inc
.include dut.inc
.include transfer_levels.inc
.tran 2n {tfirst + (levels + 0.75) * 1e-6} uic

.control
set num_threads=1
save v(xdut.xfront.sample) dvalid en srcp srcn dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
run
let sample = v(xdut.xfront.sample)
let vsrc = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata transfer.txt sample dvalid vsrc dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 en
.endc
.end

wake: first conversion after enable, DC input, from power-down

* EN rises after 1 us of power-down. The input sits at 50.6 LSB above
* mid-scale, away from a code transition. The third conversion is taken as
* the steady state.
.param ten=1u tfirst={ten + 0.9e-6} trim=16 level={50.6 * 0.0046875}
* The whole macro runs at the default reltol to keep the run short. Benches
* that resolve fractions of a millivolt keep the configuration's 1e-4.
.options reltol=1e-3
.include harness.inc
.include dut.inc
vhalf half 0 {level / 2}
.tran 2n {tfirst + 2.75e-6} uic

.control
set num_threads=1
save dvalid en dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt en dvalid dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end

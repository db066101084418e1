converter: twelve conversions of a 5/12 fs sine at -0.5 dBFS

* Samples step 150 degrees along the sine, so the twelve phases are 15, 45,
* ... 345 degrees and two of them lie 15 degrees from a zero crossing.
.param ten=100n tfirst={ten + 0.9e-6} trim=16
.param amplitude={0.6 * pow(10, -0.5 / 20)} fin={5 / 12 * 1e6}
* The whole macro runs at the default reltol to keep the run short. Benches
* that resolve fractions of a millivolt keep the configuration's 1e-4.
.options reltol=1e-3
.include harness.inc
.include dut.inc
* input common mode, moved by make converter-cm
.param cm_offset=0
.param input_cm={vcm+cm_offset}
bhalf half 0 v={0.5 * amplitude} * sin(2 * pi * fin * (time - tfirst - 1e-6) + pi / 12)
.tran 2n {tfirst + 12.75e-6} uic

.control
set num_threads=1
save v(xdut.xfront.sample) dvalid en srcp srcn dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
run
let sample = v(xdut.xfront.sample)
let vsrc = v(srcp) - v(srcn)
set wr_singlescale
set wr_vecnames
wrdata converter.txt sample dvalid vsrc dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 en
.endc
.end

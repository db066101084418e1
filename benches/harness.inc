* Pins of the whole macro, driven through the bench impedances
* Needs .params ten (EN rise) and trim (TRIM code), a node "half" carrying
* half the differential input, and the macro from dut.inc or dut_cells.inc.

.include sources.inc

* supplies
vvdda VDDA 0 {vdd}
vvddd VDDD 0 {vdd}
vvbench VBENCH 0 {vdd}

* references, common mode and bias current
xrefp REFP bench_ref value={vrefp}
xrefm REFM bench_ref value={vrefm}
xvcm VCM bench_ref value={vcm}
xibias VBENCH IBIAS bench_ibias

* inputs through 500 ohm about input_cm, which a deck may set after this
* include
.param input_cm={vcm}
bsrcp srcp 0 v={input_cm} + v(half)
bsrcn srcn 0 v={input_cm} - v(half)
rinp srcp VINP 500
rinn srcn VINN 500

* clock, 16 MHz with 1 ns edges through 100 ohm
vclk clks 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clks CLK 100

* enable, test and trim
ven ens 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren ens EN 100
vtest tests 0 0
rtest tests TEST 100
vtrim4 trims4 0 {vdd * floor(trim / 16)}
vtrim3 trims3 0 {vdd * (floor(trim / 8) - 2 * floor(trim / 16))}
vtrim2 trims2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
vtrim1 trims1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
vtrim0 trims0 0 {vdd * (trim - 2 * floor(trim / 2))}
rtrim4 trims4 TRIM4 100
rtrim3 trims3 TRIM3 100
rtrim2 trims2 TRIM2 100
rtrim1 trims1 TRIM1 100
rtrim0 trims0 TRIM0 100

* output loads
cdout7 DOUT7 0 5f
cdout6 DOUT6 0 5f
cdout5 DOUT5 0 5f
cdout4 DOUT4 0 5f
cdout3 DOUT3 0 5f
cdout2 DOUT2 0 5f
cdout1 DOUT1 0 5f
cdout0 DOUT0 0 5f
cdvalid DVALID 0 5f
cdtest DTEST 0 5f

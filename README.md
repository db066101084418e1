# milkweed-sar

An 8-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2 at 1.2 V, for a
multichannel neural-recording chip. Transmission gates sample the input onto
dedicated cap_cmim capacitors, flipped around, and a separate binary CDAC
with FlipDAC switching makes the trial levels. A four-input preamplifier with
partial positive-feedback loads and a 5-bit offset trim compares the held
input with the DAC directly, and a StrongARM latch decides. The conversion
control is synthesisable SystemVerilog. This is the first cut: every block is
transistors and converts correctly at the typical corner; corners, mismatch
and the drawn comparator come next.

```
 VINP,VINN --[sampler]-- HOLDP,HOLDN ---------------+
                                                    |      TRIM[4:0]
 REFP,REFM,VCM --[cdac, rail exchange]-- DACP,DACN --[comparator: 4-input
                    ^ SEL_RH, SEL_RL, FLIP            preamp, trim DAC,
 IBIAS --[bias]-- NBIAS ----------------------------   interchange, latch]
                                                          ^ FLIP ^ LATCH | CMP
 CLK, EN, TEST ----------------[sar_ctrl]-------------------------------+
                                DOUT[7:0], DVALID, DTEST
```

## Results

Every figure is from the schematic (no layout is extracted yet) and comes from
`signoff run signoff/sar_adc.toml` as `.ci/run` ran it in a clean clone of
commit c7faa31, whose circuits, benches and configuration are those of this
one. It ended SIGNOFF OPEN. Rows of the specification first, then the
project's own budget rows.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| transfer_typical (32 DC levels) | at most 1 LSB | 1 LSB | tt | met |
| twelve_codes | at most 2 LSB | 2 LSB | ss_cold (1 at tt and ff_hot) | met |
| wake_time | at most 2 us | 1.375 us | ss_cold | met |
| wake_code | at most 1 LSB | 0 LSB | all corners | met |
| power (1 MS/s) | at most 80 uW | 34.7 uW | tt | met, stretch 40 uW met |
| powerdown_current | at most 0.5 uA | 0.647 uA | ff_hot | missed, pending |
| offset_trimmed (16 samples, 4 conditions) | at most 5 mV | 3.61 mV | 85 C, 1.32 V, sample 10 | met |
| trim_range | at least 30 mV | 30.45 mV | tt | met |
| trim_step | at most 2 mV | 1.989 mV (smallest 1.947) | tt | met |
| preamp_no_latch | at most 0.5 mV | 0.011 mV | ss_cold | met |
| logic_reset | 0 outputs | 0 | RTL | met |
| sndr, model_agreement, logic_bench | | | | model not built, pending |
| flow_slack, flow_violations | | | | flow not set up, pending |
| sampler_tracking | at most 3 ns | 1.78 ns | ss_cold | met |
| hold_dac_gain | 0.998 to 1.002 | 0.99959 | ff_hot | met |
| rail_exchange | 0.999 to 1.001 | 0.99998 | ff_hot | met |
| dac_settling | at most 8 ns | 7.97 ns | ss_cold | met |
| latch_decision | at most 15 ns | 2.13 ns | ss_cold | met |
| trim_on_macro (TEST entered mid-conversion) | at most 2.5 codes | 0.5 (code 15) | tt | met |
| hold_dac_common_mode | at most 0.5 mV | 1.51 mV | ff_hot | missed, pending |
| preamp_residue | at most 0.47 mV | 4.47 mV | ss_cold (0.03 at tt) | missed, pending |
| comparator_noise (.noise estimate) | at most 300 uV | 515 uV | ff_hot (376 at tt) | missed, pending |

The planted fault (the rail exchange driven from the wrong phase of FLIP) is
caught by hold_dac_gain. The whole CI run took 53 minutes (3173 s) on 8 cores, over the
30 minutes it aims at; the offset bench's 64 runs take about half of it. The
twelve-code run takes about 9 minutes at one corner on this machine with the
other benches running beside it (CI run above, a benchmark and not a timed
test).

The datasheet is doc/datasheet.md, the design review doc/design_review.rst,
and the failures met on the way doc/design-notes.md.

## Use

    make          # compiles the logic for d_cosim and writes the standard-cell netlist
    make test     # measurement and logic tests, then signoff run signoff/sar_adc.toml

`make test` needs `signoff`, the project's sign-off tool, on the PATH. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list in `signoff/pending`, which
`.ci/run` prints. The first cut ends OPEN: the model, the flow, the drawn
comparator and the rows listed there are not done yet.

The other tools are ngspice 45 with XSPICE d_cosim, Icarus Verilog, Verilator,
Yosys with read_slang, Python 3 with pytest, and the IHP SG13G2 PDK under
`$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs make, patch and pytest, and needs
nothing from HOME.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one SPICE subcircuit a block, and sar_core, the analog top |
| rtl/ | sar_ctrl and its clock gate, and the logic's Makefile |
| tb/ | the trim tester, the logic testbenches and the d_cosim smoke deck |
| benches/ | ngspice decks, the offset command bench and the measurement code |
| scripts/ | synthesis and the netlist converter for the power bench |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | tests of the measurement code and the logic, cases and planted faults |

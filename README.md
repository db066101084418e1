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

RESULTS_TABLE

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

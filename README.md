# milkweed-sar

An 8-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2 at 1.2 V, for a
multichannel neural-recording chip. Transmission gates sample the input onto
dedicated cap_cmim capacitors, flipped around, and a separate binary CDAC
with FlipDAC switching makes the trial levels. A four-input preamplifier with
partial positive-feedback loads and a 5-bit offset trim compares the held
input with the DAC directly, and a StrongARM latch decides. The
cross-coupled loads are a third of the diode width, not the 0.8 that the
specification names, because at 0.8 the preamplifier's time constant and
residue spread further over mismatch. The trim units
mirror a cascoded bank of units fed from a tail copy, so the trim step
follows the tail's current on every process. The conversion
control is synthesisable SystemVerilog. This is the fourth cut. The
comparator with its trim DAC is drawn by a script, and every macro row runs
its extracted netlist, with the sampler, CDAC and bias on their schematics.
FLIP has a clock cycle of its own, after the d7 decision and before C6
moves, and the DAC crossbar swaps break-before-make inside the equaliser
pulse, after the preamplifier outputs have closed. The real-number model, its logic bench and the logic's flow
come next.

```
 VINP,VINN --[sampler]-- HOLDP,HOLDN ---------------+
     |                                              |      TRIM[4:0]
     +--(common mode)--[cdac, rail exchange]-- DACP,DACN --[comparator: 4-input
 REFP,REFM,VCM ----------^ SEL_RH, SEL_RL, FLIP            preamp, trim DAC,
 IBIAS --[bias]-- NBIAS ------------------------------------ interchange, latch]
                                                          ^ FLIP ^ LATCH | CMP
 CLK, EN, TEST ----------------[sar_ctrl]-------------------------------+
                                DOUT[7:0], DVALID, DTEST
```

## Results

Every figure below comes from one run: `.ci/run` in a clean clone of commit
13c5b6c with an empty HOME (CI run 13c5b6c), which holds this design. It ended
SIGNOFF PASS for the drawn comparator and SIGNOFF OPEN for the macro: 20 of
the macro's 29 rows met, and the rest on the list in signoff/pending. Every
macro figure is from the extracted comparator (Magic's extraction,
capacitance only, with the fingers of each schematic transistor gathered
into one by make extract) with the sampler, CDAC and bias on their
schematics. sign-off labels these rows "met on the schematic" because the
other blocks have no layout. Rows of the specification come first, then the
project's own budget rows.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| transfer_typical (32 DC levels) | at most 1 LSB | 1 LSB | tt | met, no margin |
| twelve_codes | at most 2 LSB | 2 LSB | ss_cold (1 at tt and ff_hot) | met, no margin at ss_cold |
| wake_time | at most 2 us | 1.438 us | ss_cold | met |
| wake_code | at most 1 LSB | 0 LSB | every corner | met |
| power (1 MS/s) | at most 80 uW | 72.0 uW | tt | met, stretch 40 uW missed |
| powerdown_current | at most 0.5 uA | 0.425 uA | ff_hot | met |
| offset_trimmed (16 samples, 4 conditions) | at most 5 mV | 2.83 mV | sample 14, 85 C, 1.08 V | met |
| trim_range (27 C, 1.2 V, each process) | at least 30 mV | 30.31 mV | ss (30.48 at tt, 30.61 at ff) | met |
| trim_step (27 C, 1.2 V, each process) | at most 2 mV | 1.986 mV | ff (1.977 at tt, 1.966 at ss) | met |
| preamp_no_latch | at most 0.5 mV | 0.008 mV | ss_cold | met |
| logic_reset | 0 outputs | 0 | RTL | met |
| sndr, model_agreement, logic_bench | | | | model not built, pending |
| flow_slack, flow_violations | | | | flow not set up, pending |
| offset_d (16 samples, 4 conditions) | at most 1.6 mV | 2.31 mV | sample 16, 85 C, 1.32 V | missed, pending |
| hold_dac_common_mode (VCM, VCM +- 25 mV) | at most 0.2 mV | 0.064 mV | tt, VCM - 25 mV | met |
| hold_dac_gain (VCM, VCM +- 25 mV) | 0.998 to 1.002 | 0.99905 to 1.00082 | ss_cold, VCM - 25 mV, and ff_hot, VCM + 25 mV | met |
| rail_exchange (VCM, VCM +- 25 mV) | 0.999 to 1.001 | 1.00024 to 1.00044 | tt | met |
| flip_shift (VCM, VCM +- 25 mV) | at most 0.3 mV | 0.356 mV | ss_cold, VCM - 25 mV (0.100 at tt, 0.042 at ff_hot) | missed, pending |
| trim_half_step | 0.95 to 1.05 | 0.9999 | tt | met |
| trim_on_macro (TEST entered mid-conversion) | at most 2.5 codes | 0.5 (code 16) | tt | met |
| latch_decision | at most 15 ns | 12.40 ns | ss_cold | met |
| sampler_tracking (VCM, VCM +- 25 mV) | at most 3 ns | 2.96 ns | ss_cold, VCM - 25 mV | met |
| preamp_time_constant | at most 5 ns | 4.45 ns | tt (3.99 at ss_cold) | met on nominal devices; 3.56 to 4.77 ns over the mismatch samples at ss_cold |
| preamp_residue | at most 0.34 mV | 0.148 mV | tt | met on nominal devices; up to 1.20 mV over the mismatch samples |
| dac_settling (VCM, VCM +- 25 mV) | at most 8 ns | 11.67 ns | ss_cold, VCM + 25 mV (3.85 at tt, 3.22 at ff_hot) | missed, pending |
| comparator_noise (.noise estimate) | at most 300 uV | 497 uV | ff_hot, at the +-0.45 V levels (435 at tt) | missed, out of reach after three attempts, pending |
| load ratio W2/W1 (make test-loads, not a sign-off row) | 0.8 | 0.333 | netlist | missed, out of reach, pending (load_ratio) |

The attenuation a is 0.679 at tt, 0.697 at ss_cold and 0.647 at ff_hot (VCM),
lower than on the schematic in an earlier run (0.711, 0.730 and 0.677)
because the drawn input nets add capacitance. The architecture now budgets
d/a and noise/a instead of a, and the noise over a at ff_hot (0.16 LSB)
misses its 0.15 LSB.

The planted circuit fault (the rail exchange driven from the wrong phase of
FLIP) is caught by hold_dac_gain, and the planted layout fault (a missing via
that leaves the n-wells off VDDA) by LVS, both in the same run.

The macro's signoff spec check took 2073 s and its fault run 285 s, and the
whole `.ci/run` 2792 s of wall time and 291.3 CPU minutes on 8 cores. That
misses the 30 minutes it aims at and the 200 CPU minutes it must stay under,
and stands in signoff/pending (ci_time). The bench times below are read from
the run folders' file times in CI run 13c5b6c, so they include time spent
waiting for a core. They are benchmarks of that run, not timed tests.

| bench | time a run | runs | budget a run |
|---|---|---|---|
| offset | 119 s on average, up to 222 s | 64 | 60 s |
| converter | 856 to 918 s | 3 | 480 s |
| transfer | 710 s (four parallel parts of 8 levels) | 1 | 720 s |
| power | 998 s | 1 | 360 s |
| wake | 245 to 274 s | 3 | 180 s |
| trim_macro | 237 s | 1 | 120 s |
| sampling | 150 s on average (three input common modes a corner) | 9 | 120 s |
| preamp | 114 to 123 s | 3 | 120 s |
| trim | 45 to 74 s (27 C and 1.2 V on each process, and tt) | 4 | 120 s |
| pd | 69 s | 1 | 120 s |
| latch | 54 to 63 s | 3 | 120 s |
| noise | under 10 s | 3 | 120 s |

The datasheet is doc/datasheet.md, the design review doc/design_review.rst,
the runs at the range crossings and at +25 mV input common mode
doc/crossings.md (on the third cut's schematic, not run again), the
preamplifier over the mismatch samples doc/preamp_mismatch.md, and the
failures met on the way doc/design-notes.md.

## Use

    make                # logic for d_cosim, the standard-cell netlist, the comparator GDS in build/layout, and its extraction
    make extract        # signoff's extraction of the comparator, with each schematic transistor's fingers gathered into one
    make test           # measurement, logic and layout-rule tests, the load-ratio check, then signoff run on each configuration
    make converter-cm   # twelve codes at tt with the input common mode 25 mV above VCM (outside CI)
    make crossings      # block benches at the range crossings, from benches/crossings.toml (outside CI)
    make preamp-mismatch  # preamplifier time constant and residue over the 16 mismatch samples at ss_cold (outside CI)
    python3 doc/plots.py build/signoff/sar_adc/spec  # the datasheet's plots and offset table from a sign-off run (needs matplotlib; outside CI)

`make test` needs `signoff`, the project's sign-off tool, on the PATH. It runs
`signoff run signoff/comparator.toml` (the drawn comparator: DRC, LVS,
extraction and its preamplifier row) and then `signoff run
signoff/sar_adc.toml` (every row of the macro). The last line of each run is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in `signoff/pending`, which `.ci/run`
prints.

The other tools are ngspice 45 with XSPICE d_cosim, Icarus Verilog, Verilator,
Yosys with read_slang, KLayout with its Python module, Magic and netgen (for
signoff's LVS and extraction), Python 3 with pytest, and the IHP SG13G2 PDK
under `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs make, patch and pytest, and
needs nothing from HOME.

## Layout of the repository

| folder | holds |
|---|---|
| analog/ | one SPICE subcircuit a block, and sar_core, the analog top |
| layout/ | the comparator's layout script, its plot, and the LU.b and wide-metal rule measurement |
| rtl/ | sar_ctrl and its clock gate, and the logic's Makefile |
| tb/ | the trim tester, the logic testbenches and the d_cosim smoke deck |
| benches/ | ngspice decks, the offset, power, transfer and preamplifier-mismatch command benches, the measurement code, and the crossings and mismatch configurations |
| scripts/ | synthesis, the netlist converter for the power bench, and the gathering of the extraction's fingers |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | tests of the measurement code, the rule script and the logic, cases and planted faults |

# milkweed-sar

An 8-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2 at 1.2 V, for a
multichannel neural-recording chip. Transmission gates sample the input onto
dedicated cap_cmim capacitors, flipped around, and a separate binary CDAC
with FlipDAC switching makes the trial levels. A four-input preamplifier with
partial positive-feedback loads and a 5-bit offset trim compares the held
input with the DAC directly, and a StrongARM latch decides. The conversion
control is synthesisable SystemVerilog. This is the third cut. The input
devices are 96 um^2 for mismatch, the CDAC samples the input common mode so
that the hold nodes and the DAC top plates move together, and the trim search
is centred by a half step in test mode. The sampler and the CDAC now meet
their time budgets at ss_cold and the power-down current is met, and the
comparator with its trim DAC is drawn by a script, passes DRC and LVS, and
latches correctly when extracted. A faster preamplifier was tried and
reverted, because it cost d at 1.08 V. The real-number model and the logic's flow come next.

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

The figures come from three kinds of run, all on the schematic:

- The sampler and CDAC rows (the sampling bench) and the crossings come from CI run A. This was `.ci/run` in a clean clone of commit 3535546, which holds the same sampler and CDAC as this commit.
- The comparator rows, the offset rows and the offset table in the datasheet come from CI run B. This was `.ci/run` in a clean clone of commit 90931c8, which holds the same comparator as this commit. The third-cut preamplifier was tried between the two and reverted (doc/design-notes.md).
- The whole-macro rows come from hand runs of `signoff sim signoff/sar_adc.toml BENCH --corner X` on commit c9ce703, one run per bench at the corners named. Corners that are not named were not run on this combination.

The drawn comparator passes `signoff run signoff/comparator.toml` on its own: DRC, LVS and its preamplifier row on the extracted netlist. The macro rows still run on the comparator's schematic (see doc/datasheet.md, Layout). Rows of the specification come first, then the project's own budget rows.

| row | limit | figure | worst at | run | status |
|---|---|---|---|---|---|
| transfer_typical (32 DC levels) | at most 1 LSB | 1 LSB | tt | hand | met, no margin |
| twelve_codes | at most 2 LSB | 2 LSB | tt and ss_cold | hand, tt and ss_cold | met, no margin |
| wake_time | at most 2 us | 1.375 us | ss_cold | hand, ss_cold | met |
| wake_code | at most 1 LSB | 0 LSB | ss_cold | hand, ss_cold | met |
| power (1 MS/s) | at most 80 uW | 52.5 uW | tt | hand | met, stretch 40 uW missed |
| powerdown_current | at most 0.5 uA | 0.454 uA | ff_hot | hand | met |
| offset_trimmed (16 samples, 4 conditions) | at most 5 mV | 1.83 mV | sample 3 | B | met |
| trim_range | at least 30 mV | 30.36 mV | tt | B | met |
| trim_step | at most 2 mV | 1.976 mV (smallest 1.943) | tt | B | met |
| preamp_no_latch | at most 0.5 mV | 0.009 mV | ss_cold | B | met |
| logic_reset | 0 outputs | 0 | RTL | A | met |
| sndr, model_agreement, logic_bench | | | | | model not built, pending |
| flow_slack, flow_violations | | | | | flow not set up, pending |
| offset_d (16 samples, 4 conditions) | at most 2.1 mV | 1.46 mV | sample 16 | B | met |
| hold_dac_common_mode (VCM, VCM +- 25 mV) | at most 0.2 mV | 0.063 mV | ss_cold, VCM - 25 mV | A | met |
| hold_dac_gain | 0.998 to 1.002 | 1.00091 | ff_hot, VCM + 25 mV | A | met |
| rail_exchange | 0.999 to 1.001 | 0.99992 | ff_hot | A | met |
| trim_half_step | 0.95 to 1.05 | 0.997 | tt | B | met |
| trim_on_macro (TEST entered mid-conversion) | at most 2.5 codes | 0.5 (code 15) | tt | hand | met |
| latch_decision | at most 15 ns | 1.96 ns | ss_cold | B | met |
| sampler_tracking | at most 3 ns | 2.98 ns | ss_cold (2.50 at tt) | A | met |
| dac_settling | at most 8 ns | 7.87 ns | ss_cold (6.61 at tt) | A | met |
| preamp_time_constant | at most 5 ns | 5.26 ns | ss_cold (4.59 at tt) | B | missed, pending |
| preamp_residue | at most 0.47 mV | 0.83 mV | ss_cold (0.06 at tt) | B | missed, pending |
| comparator_noise (.noise estimate) | at most 300 uV | 444 uV | ff_hot (328 at tt) | B | missed, out of reach after three attempts, pending |

The planted circuit fault (the rail exchange driven from the wrong phase of FLIP) is caught by hold_dac_gain (run A). The planted layout fault (a missing via that leaves the n-wells off VDDA) is caught by LVS.

Run A ended SIGNOFF FAIL. Its offset runs used the trapezoidal method on the third-cut comparator, and decisions chattered there. Its transfer run also passed the 30-minute time-out. Both are fixed in this commit: the offset decks are back on gear, and the transfer bench allows 60 minutes. No whole CI run has been made on this commit.

The bench times below are benchmarks on a loaded machine, not timed tests:

| bench | time | budget |
|---|---|---|
| offset | about 150 s for a run with the untrimmed ramps, 64 runs (run A) | 60 s |
| power | 586 s | 360 s |
| transfer | 1622 s (hand run; over 1800 s in run A, which timed out) | 720 s |
| converter | 786 to 809 s | 480 s |
| wake | 220 to 223 s | 180 s |
| trim_macro | 330 s | 120 s |
| sampling | 84 to 99 s | |
| pd | 92 s | |

Run A's `.ci/run` took 3374 s, over the 30 minutes it aims at (signoff/pending, ci_time).

The datasheet is doc/datasheet.md, the design review doc/design_review.rst,
the runs at the range crossings and at +25 mV input common mode
doc/crossings.md, and the failures met on the way doc/design-notes.md.

## Use

    make                # logic for d_cosim, the standard-cell netlist, and the comparator GDS in build/layout
    make test           # measurement, logic and layout-rule tests, then signoff run on each configuration
    make converter-cm   # twelve codes at tt with the input common mode 25 mV above VCM (outside CI)
    make crossings      # block benches at the range crossings, from benches/crossings.toml (outside CI)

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
| benches/ | ngspice decks, the offset and power command benches, the measurement code and the crossings configuration |
| scripts/ | synthesis and the netlist converter for the power bench |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | tests of the measurement code, the rule script and the logic, cases and planted faults |

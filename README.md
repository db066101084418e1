# milkweed-sar

An 8-bit, 1 MS/s differential SAR ADC hard macro on IHP SG13G2 at 1.2 V, for a
multichannel neural-recording chip. Transmission gates sample the input onto
dedicated cap_cmim capacitors, flipped around, and a separate binary CDAC
with FlipDAC switching makes the trial levels. A four-input preamplifier with
partial positive-feedback loads and a 5-bit offset trim compares the held
input with the DAC directly, and a StrongARM latch decides. The conversion
control is synthesisable SystemVerilog. This is the second cut. The input
devices are 96 um^2 for mismatch, the CDAC samples the input common mode so
that the hold nodes and the DAC top plates move together, the trim search is
centred by a half step in test mode, and the comparator with its trim DAC is
drawn by a script and passes DRC and LVS. The real-number model and the
logic's flow come next.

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

Every figure is from the schematic and comes from `signoff run
signoff/sar_adc.toml` as `.ci/run` ran it in a clean clone of commit 90931c8,
whose circuits, benches and configuration are those of this one. It ended
SIGNOFF OPEN. The drawn comparator passes `signoff run
signoff/comparator.toml` on its own (DRC, LVS and its preamplifier row on the
extracted netlist), but the macro rows still run on its schematic (see
doc/datasheet.md, Layout). Rows of the specification first, then the
project's own budget rows.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| transfer_typical (32 DC levels) | at most 1 LSB | 1 LSB | tt | met |
| twelve_codes | at most 2 LSB | 2 LSB | tt and ss_cold (1 at ff_hot) | met, no margin |
| wake_time | at most 2 us | 1.375 us | ss_cold | met |
| wake_code | at most 1 LSB | 0 LSB | all corners | met |
| power (1 MS/s) | at most 80 uW | 52.7 uW | tt | met, stretch 40 uW missed |
| powerdown_current | at most 0.5 uA | 0.525 uA | ff_hot | missed, pending |
| offset_trimmed (16 samples, 4 conditions) | at most 5 mV | 1.83 mV | sample 3 | met |
| trim_range | at least 30 mV | 30.36 mV | tt | met |
| trim_step | at most 2 mV | 1.976 mV (smallest 1.943) | tt | met |
| preamp_no_latch | at most 0.5 mV | 0.009 mV | ss_cold | met |
| logic_reset | 0 outputs | 0 | RTL | met |
| sndr, model_agreement, logic_bench | | | | model not built, pending |
| flow_slack, flow_violations | | | | flow not set up, pending |
| offset_d (16 samples, 4 conditions) | at most 2.1 mV | 1.46 mV | sample 16 | met |
| hold_dac_common_mode (VCM, VCM +- 25 mV) | at most 0.2 mV | 0.14 mV | ss_cold, VCM - 25 mV | met |
| hold_dac_gain | 0.998 to 1.002 | 1.00063 | ff_hot, VCM + 25 mV | met |
| rail_exchange | 0.999 to 1.001 | 0.99994 | ff_hot | met |
| trim_half_step | 0.95 to 1.05 | 0.997 | tt | met |
| trim_on_macro (TEST entered mid-conversion) | at most 2.5 codes | 0.5 (code 15) | tt | met |
| latch_decision | at most 15 ns | 1.96 ns | ss_cold | met |
| sampler_tracking | at most 3 ns | 3.33 ns | ss_cold (2.45 at tt) | missed, pending |
| dac_settling | at most 8 ns | 9.44 ns | ss_cold (7.59 at tt) | missed, pending |
| preamp_time_constant | at most 5 ns | 5.26 ns | ss_cold (4.59 at tt) | missed, pending |
| preamp_residue | at most 0.47 mV | 0.83 mV | ss_cold (0.06 at tt) | missed, pending |
| comparator_noise (.noise estimate) | at most 300 uV | 444 uV | ff_hot (328 at tt) | missed, pending |

The planted circuit fault (the rail exchange driven from the wrong phase of
FLIP) is caught by hold_dac_gain, and the planted layout fault (a missing via
that leaves the n-wells off VDDA) by LVS. The comparator's own rows and checks
end SIGNOFF PASS.

Bench times from that run, each a benchmark on 8 busy cores and not a timed
test: offset up to 172 s a run (64 runs; budget 60), power 1558 s (budget 360), transfer 1489 s (720), converter up to 711 s (480), wake up to 358 s (180), trim_macro 244 s (120), pd 105 s, sampling up to 91 s, preamp up to 69 s, trim 68 s, latch up to 34 s and noise 1 s. The drawn comparator's own configuration took about 3 minutes. The whole `.ci/run` took 3237 s (54 minutes), over the 30 minutes it
aims at (signoff/pending, ci_time).

The datasheet is doc/datasheet.md, the design review doc/design_review.rst,
and the failures met on the way doc/design-notes.md.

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
| benches/ | ngspice decks, the offset command bench, the measurement code and the crossings configuration |
| scripts/ | synthesis and the netlist converter for the power bench |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | tests of the measurement code, the rule script and the logic, cases and planted faults |

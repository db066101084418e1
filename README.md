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
is centred by a half step in test mode. The sampler meets its tracking budget
at ss_cold, the power-down current is met, and the preamplifier, retuned
(a 0.53 um bleeder diode and a ten-stage output equaliser), meets its time
constant and residue at every corner on the schematic with nominal devices,
but not over the mismatch samples (signoff/pending, preamp_mismatch). The comparator with its
trim DAC is drawn by a script and passes DRC and LVS, but the macro rows still
run on its schematic. The DAC settling budget is missed: the top plates follow
the preamplifier's recovery from saturation. The real-number model and the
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

Every figure below is from the schematic, in one run: `.ci/run` in a clean
clone of commit 278233f (CI run 278233f), which holds this design. It ended
SIGNOFF PASS for the drawn comparator and SIGNOFF OPEN for the macro: 22 of its
28 rows met, and the rest on the list in signoff/pending. The drawn comparator
passes `signoff run signoff/comparator.toml` on its own: DRC, LVS and its
preamplifier row on the extracted netlist. The macro rows run on the
comparator's schematic (see doc/datasheet.md, Layout). Rows of the
specification come first, then the project's own budget rows.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| transfer_typical (32 DC levels) | at most 1 LSB | 1 LSB | tt | met, no margin |
| twelve_codes | at most 2 LSB | 2 LSB | tt and ss_cold (1 at ff_hot) | met, no margin |
| wake_time | at most 2 us | 1.375 us | ss_cold | met |
| wake_code | at most 1 LSB | 0 LSB | every corner | met |
| power (1 MS/s) | at most 80 uW | 53.4 uW | tt | met, stretch 40 uW missed |
| powerdown_current | at most 0.5 uA | 0.470 uA | ff_hot | met |
| offset_trimmed (16 samples, 4 conditions) | at most 5 mV | 1.97 mV | sample 12, 85 C, 1.08 V | met |
| trim_range | at least 30 mV | 30.35 mV | tt | met |
| trim_step | at most 2 mV | 1.975 mV (smallest 1.943) | tt | met |
| preamp_no_latch | at most 0.5 mV | 0.009 mV | ss_cold | met |
| logic_reset | 0 outputs | 0 | RTL | met |
| sndr, model_agreement, logic_bench | | | | model not built, pending |
| flow_slack, flow_violations | | | | flow not set up, pending |
| offset_d (16 samples, 4 conditions) | at most 2.1 mV | 1.40 mV | sample 16, 85 C, 1.08 V | met |
| hold_dac_common_mode (VCM, VCM +- 25 mV) | at most 0.2 mV | 0.054 mV | tt, VCM + 25 mV | met |
| hold_dac_gain (VCM, VCM +- 25 mV) | 0.998 to 1.002 | 0.99971 to 1.00071 | ff_hot and ss_cold, VCM + 25 mV | met |
| rail_exchange (VCM, VCM +- 25 mV) | 0.999 to 1.001 | 0.99978 to 1.00054 | ff_hot and ss_cold | met |
| trim_half_step | 0.95 to 1.05 | 0.998 | tt | met |
| trim_on_macro (TEST entered mid-conversion) | at most 2.5 codes | 0.5 (code 15) | tt | met |
| latch_decision | at most 15 ns | 2.19 ns | ss_cold | met |
| sampler_tracking (VCM, VCM +- 25 mV) | at most 3 ns | 2.96 ns | ss_cold, VCM - 25 mV (2.52 at tt) | met |
| preamp_time_constant | at most 5 ns | 4.88 ns | ss_cold (4.27 at tt) | met on nominal devices; 3.80 to 6.33 ns over 16 mismatch samples |
| preamp_residue | at most 0.47 mV | 0.25 mV | ss_cold (0.016 at tt) | met on nominal devices; 0.08 to 2.86 mV over 16 mismatch samples |
| dac_settling (VCM, VCM +- 25 mV) | at most 8 ns | 22.5 ns | ss_cold, VCM - 25 mV (9.84 at tt, 8.17 at ff_hot) | missed after three recorded attempts, pending |
| comparator_noise (.noise estimate) | at most 300 uV | 453 uV | ff_hot (347 at tt) | missed, out of reach after three attempts, pending |

The attenuation a, which the SNDR budget takes as at least 0.74, is 0.711 at
tt, 0.730 at ss_cold and 0.677 at ff_hot (sampling bench), and is listed in
signoff/pending with three recorded attempts.

The macro has not yet run on the drawn comparator. A trial preamplifier
sized for the drawing's wiring met its time constant and residue on the
extraction, but with the drawn comparator in place the macro then read
2 LSB on transfer_typical and 0.987 on hold_dac_gain at tt, because the drawn
interchanges load the hold pair with about 40 fF more than the DAC pair
(doc/attempts/comparator_in_macro_1.md, hand runs, extracted comparator). A
second trial drew the interchanges under the input quad, which balanced the
two pairs (gain ratio 1.0005), but every conversion with the DAC crossbar
flipped then read 13 codes low (doc/attempts/comparator_in_macro_2.md).

The planted circuit fault (the rail exchange driven from the wrong phase of
FLIP) is caught by hold_dac_gain, and the planted layout fault (a missing via
that leaves the n-wells off VDDA) by LVS, both in the same run.

The bench times below are benchmarks of that run on 8 cores, not timed tests.
Sign-off schedules the benches in the order of the locked rows, eight runs at
a time, so the 64 offset runs go first and the sampling and comparator benches
last:

| bench | time a run | runs | budget a run |
|---|---|---|---|
| offset | 77 to 121 s (mean 95 s) | 64 | 60 s |
| converter | 932 s at each of tt, ss_cold and ff_hot | 3 | 480 s |
| transfer | 717 s (four parallel parts of 8 levels) | 1 | 720 s |
| power | 751 s | 1 | 360 s |
| trim_macro | 268 s | 1 | 120 s |
| wake | 253 s at tt, 255 s at ss_cold, 262 s at ff_hot | 3 | 180 s |
| sampling | 99 to 136 s (three input common modes a corner) | 9 | 120 s |
| preamp | 80 s at tt, 79 s at ss_cold, 118 s at ff_hot | 3 | 120 s |
| pd | 80 s | 1 | 120 s |
| trim | 48 s | 1 | 120 s |
| latch | 45 to 46 s | 3 | 120 s |
| noise | 1 s | 3 | 120 s |

The macro's signoff spec check took 1784 s, and the whole `.ci/run` 2127 s,
over the 30 minutes it aims at after three recorded attempts
(doc/attempts/ci_time_1.md to _3.md, signoff/pending, ci_time).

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
| benches/ | ngspice decks, the offset, power and transfer command benches, the measurement code and the crossings configuration |
| scripts/ | synthesis and the netlist converter for the power bench |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | datasheet, design review, design notes and plots |
| tests/ | tests of the measurement code, the rule script and the logic, cases and planted faults |

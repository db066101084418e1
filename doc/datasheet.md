# SAR ADC macro on IHP SG13G2: datasheet (fourth cut)

The macro converts a differential input of +-(REFP - REFM) around VCM into an
8-bit offset-binary code, one conversion every 16 clocks of a 16 MHz clock.
Every figure below comes from a transistor simulation in the sign-off run
named with it. The comparator is drawn, and its extracted netlist
(Magic's, capacitance only, with the fingers of each schematic transistor
gathered into one) stands in every macro figure, with the sampler, CDAC and
bias on their schematics. Nothing comes from a model yet.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply, same range |
| VINP, VINN | input | analog input, VCM +- 0.3 V on each side, common mode within VCM +- 25 mV |
| REFP, REFM, VCM | input | 0.9, 0.3 and 0.6 V, VCM within 0.2 mV of (REFP + REFM)/2 |
| IBIAS | input | 1 uA bias current into the macro |
| CLK | input | 16 MHz clock |
| EN | input | 1 converts, 0 powers down |
| TEST | input | 1 holds SAMPLE and DACRST high, the DAC at zero, and decides every cycle |
| TRIM[4:0] | input | offset trim code; a higher code raises the comparator threshold |
| DOUT[7:0] | output | code, offset binary |
| DVALID | output | high for one cycle when DOUT is new |
| DTEST | output | the latch decision of the current cycle |

## Conversion

| cycle | action |
|---|---|
| 0-3 | SAMPLE and DACRST high: the sampler tracks, the DAC top plates sit at VCM and the bottom plates sample the input common mode |
| 4 | the rising edge ends SAMPLE and DACRST (the sampling instant), the bottom plates go to VCM; LATCH fires on the falling edge and decides d7 with the DAC at zero |
| 5 | FLIP rises if d7 = 0: the reference rails exchange and the comparator's DAC crossbar swaps, while no bottom plate is on a rail; LATCH fires and its decision is not used |
| 6 | C6 switches, d6 is decided |
| 7-12 | C5 to C0 switch one a cycle, d5 to d0 are decided |
| 13 | DOUT takes d7..d0, DVALID is high |
| 14-15 | idle |

After each strobe the comparator shorts its preamplifier outputs for about
8 ns (eight slow stages) while FLIP or the next DAC step arrives, and the
preamplifier then has about 20 ns to amplify before the next strobe. FLIP
reaches the crossbar through two slow stages, so the crossbar swaps inside
that pulse, after the outputs have closed, and break-before-make:
one switch pair is off before the other turns on. The strobe in cycle 5 gives
the C6 step of cycle 6 an equaliser pulse of its own.

After EN rises, a 2-clock synchroniser and an 8-clock wake delay come
first, so the first DVALID is high in the 24th clock cycle after EN.

TEST is used directly by the logic and must change away from the rising
clock edge. The production trim (tb/trim_tester.sv) raises TEST with the
inputs at VCM and searches TRIM from the MSB, by a majority of 7 decisions a
bit, then writes the code. While TEST is high the comparator adds half a
trim step against the search, so the search ends within half a step of zero
instead of up to one step below it. With TEST low the end codes stay at
+-15.5 steps from the untrimmed offset. Because the preamplifier's gain is
about 4, the StrongARM's own offset takes a large share of the trim range
(untrimmed offsets up to 12.5 mV over the 16 mismatch samples, below).

## Input and reference common mode

The CDAC samples the input common mode with the input, so the hold nodes and
the DAC top plates move together. Over VCM +- 25 mV of input common mode the
difference c between them stays at or under 0.065 mV at every corner
(sampling bench, CI run 21d0473, extracted comparator), against the 0.2 mV that the SNDR budget
allows. VCM itself is not
derived inside the macro, and a difference m between VCM and (REFP + REFM)/2
adds to the comparator's large-signal error d as 2 a m f, about 0.4 LSB a
millivolt at the last decisions. The budget leaves about +-0.2 mV for m, so
VCM should come from the same ladder as the references.

## Performance

Corners are tt (27 C, 1.2 V), ss_cold (0 C, 1.08 V) and ff_hot (85 C,
1.32 V), with REFP, REFM and VCM at 0.9, 0.3 and 0.6 V from 200 ohm sources and
the input from 500 ohm. All figures are from one run, `.ci/run` in a clean
clone of commit 21d0473 (CI run 21d0473), on the extracted comparator with
the other blocks on their schematics. Power, trim and transfer are specified
at tt, and power-down current at ff_hot; an empty cell was not run. The range
crossings and the run at +25 mV input common mode in doc/crossings.md are
from the third cut's schematic and were not run again.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| resolution | | 8 bit | | | |
| full scale | differential | +-0.6 V | | | |
| conversion rate | 16 MHz clock | 1 MS/s | | | |
| largest code error, 32 DC levels | | 1 LSB | | | at most 1 LSB |
| largest code error, 5/12 fs sine | twelve conversions | 2 LSB | 2 LSB | 2 LSB | at most 2 LSB |
| first valid conversion after EN | DC input | 1.438 us | 1.438 us | 1.438 us | at most 2 us |
| first code after EN against steady state | | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB |
| power at 1 MS/s | logic as standard cells | 69.9 uW | | | at most 80 uW |
| production trim on the macro, TEST entered mid-conversion | distance of the code from 15.5 | 0.5 | | | budget 2.5 |
| power-down current, VDDA and references | EN low | | | 0.399 uA | at most 0.5 uA |
| trim range from untrimmed | | 30.44 mV | | | at least 30 mV |
| trim step, largest (smallest) | | 1.979 (1.948) mV | | | at most 2 mV |
| test-mode half step | over half the 15 to 16 step | 0.997 | | | 0.95 to 1.05 |
| preamplifier hysteresis | slow sweep | 0.007 mV | 0.008 mV | 0.007 mV | at most 0.5 mV |
| preamplifier gain | | 4.31 | 4.14 | 3.45 | |
| preamplifier supply current | | 41.0 uA | 36.7 uA | 46.2 uA | |
| preamplifier time constant | 2 mV step, nominal devices | 3.82 ns | 4.29 ns | 3.35 ns | budget 5 ns |
| residue at the strobe | after a full-scale step, nominal devices | 0.109 mV | 0.120 mV | 0.028 mV | budget 0.34 mV |
| preamplifier noise, input-referred, mid-scale | .noise estimate | 341 uV | 320 uV | 444 uV | |
| same at +0.45 V (FLIP low), -0.45 V (FLIP high) | .noise estimate | 462, 462 uV | 422, 424 uV | 570, 571 uV | budget 300 uV (missed) |
| latch decision, 0.25 LSB | | 1.65 ns | 12.82 ns | 0.87 ns | budget 15 ns |
| attenuation a | hold gain, input common mode VCM (VCM +- 25 mV) | 0.678 (0.678 to 0.679) | 0.698 (0.692 to 0.702) | 0.647 (0.646 to 0.647) | |
| hold-to-DAC gain ratio | VCM (VCM +- 25 mV) | 1.00073 (1.00064 to 1.00076) | 0.99958 (0.99890 to 0.99958) | 1.00070 (1.00058 to 1.00080) | 0.998 to 1.002 |
| rail exchange gain ratio | VCM (VCM +- 25 mV) | 1.00038 | 1.00020 (1.00018 to 1.00022) | 1.00035 | 0.999 to 1.001 |
| top-plate shift left by the exchange | VCM (VCM +- 25 mV) | 0.074 mV (0.063 to 0.085) | 0.307 mV (0.249 to 0.370) | 0.024 mV (0.014 to 0.034) | budget 0.3 mV (missed at ss_cold) |
| hold-to-DAC common mode c | input common mode VCM, VCM +- 25 mV | 0.059 to 0.065 mV | 0.017 to 0.031 mV | 0.038 to 0.046 mV | at most 0.2 mV |
| sampler tracking time constant | 0.3 to 0.9 V, input common mode VCM (VCM +- 25 mV) | 2.52 ns (2.52) | 2.90 ns (2.86 to 2.96) | 2.29 ns (2.29) | budget 3 ns |
| DAC settling to 0.1 LSB | MSB-1 step, 200 ohm reference, comparator as the load, VCM (VCM +- 25 mV) | 3.83 ns (3.82 to 3.85) | 7.44 ns (5.91 to 8.50) | 3.22 ns (3.22) | budget 8 ns (missed at ss_cold, VCM - 25 mV) |
| sampling aperture delay | against the falling edge of SAMPLE, VCM | -2.46 ns | -3.18 ns | -2.23 ns | |

The DAC settling figure is read on the top plates, which the comparator's
input gates load, so it follows the preamplifier's recovery from saturation
after the MSB-1 step. Without the CDAC's bit 6 delay chain, which the old
sequence needed, and with the faster preamplifier, it fell from 22.5 to
8.5 ns at its worst. The top-plate shift left by the exchange is the
flipped sample's top-plate difference against the plain sample's at the same
point of the cycle (doc/attempts/flip_shift_1.md). At ss_cold the equaliser
leaves the saturated outputs about 0.15 V apart through the swap, and the
DAC gates carry some gate-drain charge to the other plates.

The time constant and residue rows hold on nominal devices. Over the 16
mismatch samples at ss_cold, each at its own trimmed code (make
preamp-mismatch, doc/preamp_mismatch.md, extracted comparator), the time
constant spans 4.22 to 5.57 ns (1 of 16 over 5 ns) and the residue 0.035 to
2.27 mV (12 of 16 over 0.34 mV; commit 9b9e347). Most of that residue is the
equaliser's rebuild of each sample's trimmed output, which every decision
shares; against a strobe with no step before it 13 of 16 samples are within
0.34 mV (doc/attempts/preamp_mismatch_1.md, signoff/pending,
preamp_mismatch).

The power run is two runs on one stimulus. The analog run, with the logic
co-simulated, gives 55.5 uW from VDDA (the comparator's preamplifier takes
41 uA), 1.60 uW for the front's standard-cell receivers and drivers on VDDD,
0.21 uW of reference charge, and 1.2 uW counted for the 1 uA of IBIAS at the
supply. The conversion control, as standard-cell transistors driven by the
same clock and by the analog run's decisions, adds 11.4 uW, so the logic is
13.0 uW in all and the total 69.9 uW. The 40 uW stretch figure is missed
because the preamplifier, sized for its drawn wiring, runs 32 tail copies.
The logic's Liberty leakage is not stated yet, because the flow is not set
up.

## Offset before and after trim

The offset bench simulates the comparator and bias alone over 16 fixed-seed
mismatch samples. For each sample the production trim runs through d_cosim
at 27 C and 1.2 V, and the untrimmed offset is measured there directly as the
mean of the thresholds at codes 15 and 16 (TEST low), once a sample, in the
run of the 0 C and 1.08 V condition. The trimmed comparator is then measured
at 0 and 85 C and 1.08 and 1.32 V, at zero residue and near +0.45 V (FLIP low)
and -0.45 V (FLIP high) as a conversion sees them. Each threshold is found by
a successive-approximation search of 10 bits over +-32 mV, 62.5 uV a code. d is
half the difference of the two large-residue thresholds. The table is printed
by doc/plots.py from the run folders of CI run 21d0473 (extracted comparator).

| | over 16 samples |
|---|---|
| untrimmed offset, 27 C, 1.2 V | -12.48 to +8.17 mV (5.05 mV rms) |
| trimmed offset, 0 to 85 C, 1.08 to 1.32 V | -4.04 to +3.73 mV (offset_trimmed, limit 5 mV) |
| d, 0 to 85 C, 1.08 to 1.32 V | largest magnitude 1.93 mV (offset_d, limit 1.6 mV, missed) |

| sample | trim code | untrimmed (mV) | trimmed, 4 conditions (mV) | d, 4 conditions (mV) |
|---|---|---|---|---|
| 1 | 18 | -3.73 | -0.84 to +2.85 | +1.32 to +1.56 |
| 2 | 17 | -2.48 | -0.83 to +1.66 | -1.65 to -1.35 |
| 3 | 14 | +2.67 | -0.35 to +0.46 | -0.24 to -0.21 |
| 4 | 14 | +3.14 | -1.34 to +2.40 | +0.07 to +0.27 |
| 5 | 15 | +1.67 | -0.03 to +0.59 | -0.84 to -0.78 |
| 6 | 11 | +7.45 | -1.79 to -0.56 | +0.82 to +1.70 |
| 7 | 11 | +8.17 | -4.04 to -0.29 | +0.66 to +0.98 |
| 8 | 18 | -5.36 | -0.21 to +1.22 | +1.66 to +1.93 |
| 9 | 18 | -4.33 | -1.47 to +2.53 | +0.88 to +1.05 |
| 10 | 15 | +0.98 | -1.60 to +2.21 | +0.69 to +0.94 |
| 11 | 16 | -1.17 | -0.59 to +0.59 | -1.31 to -1.22 |
| 12 | 15 | +0.70 | -0.22 to +0.34 | +0.61 to +0.64 |
| 13 | 13 | +5.17 | -0.22 to +1.70 | -1.40 to -1.16 |
| 14 | 17 | -2.58 | -0.66 to +1.97 | -0.22 to -0.20 |
| 15 | 16 | -2.45 | -1.47 to +0.28 | -0.12 to -0.01 |
| 16 | 22 | -12.48 | -2.77 to +3.73 | -0.31 to +0.99 |

The trimmed offsets straddle zero, because of the half step in test mode,
but drift by up to about two trim steps over temperature and supply, more
than on the third cut, because the StrongARM's offset, which the trim
cancels at 27 C and 1.2 V, reaches the input through a gain of about 4 and
moves with it. At 1.08 V the thresholds near +-0.45 V lie up to 19 mV from
their nominal values (sample 16, 85 C), both the same way, and d on samples
2, 6 and 8 exceeds 1.6 mV. d spreads about 1.0 mV rms over the samples and
does not follow the untrimmed offset, so it comes mostly from the mismatch of
the input devices themselves. Each threshold is known to one search code (62.5 uV), so each d to
about +-0.06 mV.

## Layout

![Comparator layout](comparator_layout.png)

The comparator with its trim DAC is drawn by layout/comparator.py from the
netlist in analog/comparator.spice, with the kit's PCells. The rows run, from
the bottom: the trim and test inverters with the two flip delay stages, the
tails, the trim array, the steering pairs, the interchange switches as their
own NMOS and PMOS rows with the crossbar's NOR gates and drivers beside them,
the input cross-quad, the loads mirrored about the equaliser switch, the
mirror-symmetric StrongARM latch, and the equaliser delay chain with the rest
of the logic. The hold and DAC nets run in matched tracks, and every hold net
carries the same wiring as its DAC counterpart within about 1 fF (INP 35.31,
DACP 35.32, INN 35.49, DACN 35.78, gate_inp 71.18 against gate_dacl 72.16,
gate_inn 68.75 against gate_dacr 68.32 fF; `signoff extract` on commit
3ac0e68, whose drawing 21d0473 keeps). The cell is 93.1 x 338.8 um
(31,540 um^2), with about 1250 fF of wiring in all.

In CI run 21d0473, `signoff run signoff/comparator.toml` passes DRC (the kit's
KLayout deck), LVS (Magic and netgen), extraction and the preamplifier
hysteresis row on the extracted netlist at all three corners, and catches the
planted missing n-well via. The project's own LU.b and wide-metal spacing
script finds no violation. doc/attempts/comparator_in_macro_1.md to _3.md
record how the drawing reached this point.

## Plots

![Transfer error](transfer.png)

![Twelve conversions](twelve_codes.png)

![Trim DAC](trim_steps.png)

![Offsets over the mismatch samples](offsets.png)

The plots are drawn by doc/plots.py from the run folders of CI run 21d0473
(extracted comparator).

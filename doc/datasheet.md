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
only 4 to 5.5, the StrongARM's own offset takes a large share of the trim
range (untrimmed offsets up to 8.2 mV over the 16 mismatch samples, below).

The preamplifier's loads are diode-connected PMOS (1.5u/0.3u) with a
cross-coupled PMOS at a third of their width (0.5u/0.3u) on each output, not
the W2 = 0.8 W1 that the specification names. At 0.8 the net load
conductance is the difference of two large transconductances, so threshold
mismatch between a diode and its cross-coupled load spreads the gain, and
the preamplifier's time constant and residue spread further over the
mismatch samples (signoff/pending, load_ratio). PMOS bleeders carry most of
each side's current and hold the output common mode that the StrongARM's
input pair needs.

The trim DAC steers binary-weighted current units (16, 8, 4, 2 and 1) to
either preamplifier output. The units are mirrored from a bank of five like
them, which one copy of the tail's bias device feeds through a 5:2 PMOS
mirror, and each bit's units sit under a cascode biased from the bank, so a
unit carries about 0.10 of a tail copy on every process and the step, which
is the unit current over the input pair's transconductance, holds with it.
The code is set at 27 C and 1.2 V, so range and step are specified there,
on each process:

| process, 27 C, 1.2 V | tt | ss | ff | limit |
|---|---|---|---|---|
| range from untrimmed | 30.48 mV | 30.31 mV | 30.61 mV | at least 30 mV |
| largest step | 1.977 mV | 1.966 mV | 1.986 mV | at most 2 mV |
| smallest step | 1.960 mV | 1.949 mV | 1.968 mV | |

The step then follows the input pair's transconductance over temperature
and supply, about 0.87 times its 27 C value at 0 C and 1.08 V and 1.24 times
at 85 C and 1.32 V (tt, hand runs of the trim deck on the schematic), which
the trimmed offsets below include.

## Input and reference common mode

The CDAC samples the input common mode with the input, so the hold nodes and
the DAC top plates move together. Over VCM +- 25 mV of input common mode the
difference c between them stays at or under 0.064 mV at every corner
(sampling bench, CI run 13c5b6c, extracted comparator), against the 0.2 mV that the SNDR budget
allows. VCM itself is not
derived inside the macro, and a difference m between VCM and (REFP + REFM)/2
adds to the comparator's large-signal error d as 2 a m f, about 0.4 LSB a
millivolt at the last decisions. The budget leaves about +-0.2 mV for m, so
VCM should come from the same ladder as the references.

## Performance

Corners are tt (27 C, 1.2 V), ss_cold (0 C, 1.08 V) and ff_hot (85 C,
1.32 V), with REFP, REFM and VCM at 0.9, 0.3 and 0.6 V from 200 ohm sources and
the input from 500 ohm. All figures are from one run, `.ci/run` in a clean
clone of commit 13c5b6c (CI run 13c5b6c), on the extracted comparator with
the other blocks on their schematics. Power and transfer are specified at
tt, the trim at 27 C and 1.2 V (above), and power-down current at ff_hot; an
empty cell was not run. The range
crossings and the run at +25 mV input common mode in doc/crossings.md are
from the third cut's schematic and were not run again.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| resolution | | 8 bit | | | |
| full scale | differential | +-0.6 V | | | |
| conversion rate | 16 MHz clock | 1 MS/s | | | |
| largest code error, 32 DC levels | | 1 LSB | | | at most 1 LSB |
| largest code error, 5/12 fs sine | twelve conversions | 1 LSB | 2 LSB | 1 LSB | at most 2 LSB |
| first valid conversion after EN | DC input | 1.438 us | 1.438 us | 1.438 us | at most 2 us |
| first code after EN against steady state | | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB |
| power at 1 MS/s | logic as standard cells | 72.0 uW | | | at most 80 uW |
| production trim on the macro, TEST entered mid-conversion | distance of the code from 15.5 | 0.5 | | | budget 2.5 |
| power-down current, VDDA and references | EN low | | | 0.425 uA | at most 0.5 uA |
| test-mode half step | over half the 15 to 16 step | 0.9999 | | | 0.95 to 1.05 |
| preamplifier hysteresis | slow sweep | 0.008 mV | 0.008 mV | 0.007 mV | at most 0.5 mV |
| preamplifier gain | | 5.41 | 4.22 | 4.23 | |
| preamplifier supply current | | 42.8 uA | 39.6 uA | 46.2 uA | |
| preamplifier time constant | 2 mV step, nominal devices | 4.45 ns | 3.99 ns | 3.86 ns | budget 5 ns |
| residue at the strobe | after a full-scale step, nominal devices | 0.148 mV | 0.127 mV | 0.052 mV | budget 0.34 mV |
| preamplifier noise, input-referred, mid-scale | .noise estimate | 302 uV | 327 uV | 389 uV | |
| same at +0.45 V (FLIP low), -0.45 V (FLIP high) | .noise estimate | 434, 435 uV | 431, 435 uV | 497, 497 uV | budget 300 uV (missed) |
| latch decision, 0.25 LSB | | 1.50 ns | 12.40 ns | 0.92 ns | budget 15 ns |
| attenuation a | hold gain, input common mode VCM (VCM +- 25 mV) | 0.679 (0.678 to 0.679) | 0.697 (0.692 to 0.702) | 0.647 (0.646 to 0.648) | |
| hold-to-DAC gain ratio | VCM (VCM +- 25 mV) | 1.00073 (1.00064 to 1.00076) | 0.99906 (0.99905 to 0.99957) | 1.00071 (1.00068 to 1.00082) | 0.998 to 1.002 |
| rail exchange gain ratio | VCM (VCM +- 25 mV) | 1.00044 | 1.00027 (1.00024 to 1.00030) | 1.00036 | 0.999 to 1.001 |
| top-plate shift left by the exchange | VCM (VCM +- 25 mV) | 0.089 mV (0.078 to 0.100) | 0.290 mV (0.224 to 0.356) | 0.032 mV (0.022 to 0.042) | budget 0.3 mV (missed at ss_cold, VCM - 25 mV) |
| hold-to-DAC common mode c | input common mode VCM, VCM +- 25 mV | 0.059 to 0.064 mV | 0.018 to 0.030 mV | 0.038 to 0.045 mV | at most 0.2 mV |
| sampler tracking time constant | 0.3 to 0.9 V, input common mode VCM (VCM +- 25 mV) | 2.52 ns (2.52) | 2.90 ns (2.86 to 2.96) | 2.29 ns (2.29) | budget 3 ns |
| DAC settling to 0.1 LSB | MSB-1 step, 200 ohm reference, comparator as the load, VCM (VCM +- 25 mV) | 3.85 ns (3.84 to 3.85) | 7.15 ns (7.15 to 11.67) | 3.22 ns (3.22) | budget 8 ns (missed at ss_cold, VCM +- 25 mV) |
| sampling aperture delay | against the falling edge of SAMPLE, VCM | -2.45 ns | -3.18 ns | -2.23 ns | |

The DAC settling figure is read on the top plates, which the comparator's
input gates load, so it follows the preamplifier's recovery from saturation
after the MSB-1 step. Without the CDAC's bit 6 delay chain, which the old
sequence needed, and with the faster preamplifier, it fell from 22.5 to
about 8 ns at its worst. At ss_cold, 25 mV above VCM, the recovery then
undershoots the final value by 0.48 mV, just outside the 0.47 mV band, so
the figure there is 11.67 ns. The top-plate shift left by the exchange is the
flipped sample's top-plate difference against the plain sample's at the same
point of the cycle (doc/attempts/flip_shift_1.md). At ss_cold the equaliser
leaves the saturated outputs about 0.15 V apart through the swap, and the
DAC gates carry some gate-drain charge to the other plates.

The time constant and residue rows hold on nominal devices. Over the 16
mismatch samples at ss_cold, each at its own trimmed code (make
preamp-mismatch, doc/preamp_mismatch.md, extracted comparator of commit
13c5b6c), the time constant spans 3.56 to 4.77 ns, within 5 ns on every
sample, and the residue 0.059 to 1.20 mV (9 of 16 over 0.34 mV). On the
earlier drawing most of that residue was the equaliser's rebuild of each
sample's trimmed output, which every decision shares
(doc/attempts/preamp_mismatch_1.md, signoff/pending, preamp_mismatch).

The power run is two runs on one stimulus. The analog run, with the logic
co-simulated, gives 57.6 uW from VDDA (the comparator's preamplifier takes
43 uA), 1.60 uW for the front's standard-cell receivers and drivers on VDDD,
0.21 uW of reference charge, and 1.2 uW counted for the 1 uA of IBIAS at the
supply. The conversion control, as standard-cell transistors driven by the
same clock and by the analog run's decisions, adds 11.4 uW, so the logic is
13.0 uW in all and the total 72.0 uW. The 40 uW stretch figure is missed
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
by doc/plots.py from the run folders of CI run 13c5b6c (extracted comparator).

| | over 16 samples |
|---|---|
| untrimmed offset, 27 C, 1.2 V | -4.79 to +8.17 mV (3.45 mV rms) |
| trimmed offset, 0 to 85 C, 1.08 to 1.32 V | -2.83 to +2.83 mV (offset_trimmed, limit 5 mV) |
| d, 0 to 85 C, 1.08 to 1.32 V | largest magnitude 2.31 mV (offset_d, limit 1.6 mV, missed) |

| sample | trim code | untrimmed (mV) | trimmed, 4 conditions (mV) | d, 4 conditions (mV) |
|---|---|---|---|---|
| 1 | 14 | +3.29 | -1.72 to +2.83 | -0.65 to -0.29 |
| 2 | 17 | -3.55 | -0.72 to +0.22 | -0.40 to -0.31 |
| 3 | 16 | -0.95 | -0.28 to +0.84 | +0.58 to +0.67 |
| 4 | 16 | -0.92 | +0.09 to +0.59 | -0.09 to +0.02 |
| 5 | 17 | -3.70 | -1.40 to +0.60 | +1.54 to +1.69 |
| 6 | 14 | +4.35 | -0.66 to +2.83 | -0.49 to -0.19 |
| 7 | 11 | +8.17 | -1.60 to +1.03 | +0.22 to +0.38 |
| 8 | 15 | +1.86 | +0.47 to +1.09 | +0.36 to +0.39 |
| 9 | 17 | -1.36 | +0.28 to +1.15 | +0.41 to +0.48 |
| 10 | 16 | -1.86 | -1.22 to +0.47 | -0.05 to +0.07 |
| 11 | 17 | -2.36 | -0.34 to +1.41 | -0.45 to -0.36 |
| 12 | 17 | -3.51 | -1.58 to +1.35 | -0.03 to +0.24 |
| 13 | 17 | -2.52 | -0.40 to +0.60 | +0.35 to +0.39 |
| 14 | 18 | -4.79 | -2.83 to +1.35 | +0.07 to +0.37 |
| 15 | 16 | -1.30 | -0.78 to +0.34 | -0.34 to -0.29 |
| 16 | 17 | -2.80 | -1.28 to +0.22 | -2.31 to -2.26 |

The trimmed offsets straddle zero, because of the half step in test mode,
but drift by up to about 1.4 trim steps over temperature and supply, because
the StrongARM's offset, which the trim cancels at 27 C and 1.2 V, reaches the
input through a gain of 4 to 5.5 and moves with it, and the trim step itself
follows temperature. At 1.08 V the thresholds near +-0.45 V lie up to 9.9 mV
from their nominal values (sample 1, 85 C), both the same way, and d on
samples 5 and 16 exceeds 1.6 mV. d spreads about 0.8 mV rms over the samples
and does not follow the untrimmed offset, so it comes mostly from the
mismatch of the input devices themselves. The samples are other draws than
on the drawing before the trim bank was added, because the gathered netlist
keeps the extraction's device order. Each threshold is known to one search code (62.5 uV), so each d to
about +-0.06 mV.

## Layout

![Comparator layout](comparator_layout.png)

The comparator with its trim DAC is drawn by layout/comparator.py from the
netlist in analog/comparator.spice, with the kit's PCells. The rows run, from
the bottom: the trim and test inverters with the two flip delay stages, the
tails with the trim bias's tail copy, the trim bias's PMOS mirror and
power-down switches, the trim array with its bank, the unit cascodes, the
steering pairs, the interchange switches as their
own NMOS and PMOS rows with the crossbar's NOR gates and drivers beside them,
the input cross-quad, the loads mirrored about the equaliser switch, the
mirror-symmetric StrongARM latch, and the equaliser delay chain with the rest
of the logic. The hold and DAC nets run in matched tracks, and every hold net
carries the same wiring as its DAC counterpart within about 1 fF (INP 35.42,
DACP 35.43, INN 35.46, DACN 35.78, gate_inp 71.34 against gate_dacl 72.32,
gate_inn 68.86 against gate_dacr 68.43 fF; the extraction of CI run
13c5b6c). The cell is 93.1 x 385.5 um (35,884 um^2), with about 1540 fF of
wiring in all.

In CI run 13c5b6c, `signoff run signoff/comparator.toml` passes DRC (the kit's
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

The plots are drawn by doc/plots.py from the run folders of CI run 13c5b6c
(extracted comparator). The trim plot shows the step from each code to the
next at 27 C and 1.2 V on each process.

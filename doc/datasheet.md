# SAR ADC macro on IHP SG13G2: datasheet (third cut)

The macro converts a differential input of +-(REFP - REFM) around VCM into an
8-bit offset-binary code, one conversion every 16 clocks of a 16 MHz clock.
Every figure below comes from a schematic simulation of the transistor
netlists in this repository, in the sign-off run named below. The comparator
is drawn and passes DRC and LVS, but the macro figures do not use its
extracted netlist yet (see Layout), and nothing comes from a model yet.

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
| 4 | the rising edge ends SAMPLE and DACRST (the sampling instant), the bottom plates go to VCM; LATCH fires on the falling edge and decides d7 |
| 5 | FLIP rises if d7 = 0; C6 switches, d6 is decided |
| 6-11 | C5 to C0 switch one a cycle, d5 to d0 are decided |
| 12 | DOUT takes d7..d0, DVALID is high |
| 13-15 | idle |

After each strobe the comparator shorts its preamplifier outputs for about
10 ns (9.5 ns at tt, 11.3 ns at ss_cold) while FLIP and the next DAC step
arrive, and the preamplifier then has about 20 ns to amplify before the next
strobe.

After EN rises, a 2-clock synchroniser and an 8-clock wake delay come
first, so the first DVALID is high in the 23rd clock cycle after EN.

TEST is used directly by the logic and must change away from the rising
clock edge. The production trim (tb/trim_tester.sv) raises TEST with the
inputs at VCM and searches TRIM from the MSB, by a majority of 7 decisions a
bit, then writes the code. While TEST is high the comparator adds half a
trim step against the search, so the search ends within half a step of zero
instead of up to one step below it. With TEST low the end codes stay at
+-15.5 steps from the untrimmed offset.

## Input and reference common mode

The CDAC samples the input common mode with the input, so the hold nodes and
the DAC top plates move together. Over VCM +- 25 mV of input common mode the
difference c between them stays at or under 0.054 mV at every corner
(sampling bench, CI run 278233f), against the 0.2 mV that the SNDR budget
allows. VCM itself is not
derived inside the macro, and a difference m between VCM and (REFP + REFM)/2
adds to the comparator's large-signal error d as 2 a m f, about 0.4 LSB a
millivolt at the last decisions. The budget leaves about +-0.2 mV for m, so
VCM should come from the same ladder as the references.

## Performance

Corners are tt (27 C, 1.2 V), ss_cold (0 C, 1.08 V) and ff_hot (85 C,
1.32 V), with REFP, REFM and VCM at 0.9, 0.3 and 0.6 V from 200 ohm sources and
the input from 500 ohm. All figures are schematic, from one run: `.ci/run` in
a clean clone of commit 278233f (CI run 278233f). Power, trim and transfer are
specified at tt, and power-down current at ff_hot; an empty cell was not run.
The range crossings and the run at +25 mV input common mode are in
doc/crossings.md.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| resolution | | 8 bit | | | |
| full scale | differential | +-0.6 V | | | |
| conversion rate | 16 MHz clock | 1 MS/s | | | |
| largest code error, 32 DC levels | | 1 LSB | | | at most 1 LSB |
| largest code error, 5/12 fs sine | twelve conversions | 2 LSB | 2 LSB | 1 LSB | at most 2 LSB |
| first valid conversion after EN | DC input | 1.375 us | 1.375 us | 1.375 us | at most 2 us |
| first code after EN against steady state | | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB |
| power at 1 MS/s | logic as standard cells | 53.4 uW | | | at most 80 uW |
| production trim on the macro, TEST entered mid-conversion | distance of the code from 15.5 | 0.5 | | | budget 2.5 |
| power-down current, VDDA and references | EN low | | | 0.470 uA | at most 0.5 uA |
| trim range from untrimmed | | 30.35 mV | | | at least 30 mV |
| trim step, largest (smallest) | | 1.975 (1.943) mV | | | at most 2 mV |
| test-mode half step | over half the 15 to 16 step | 0.998 | | | 0.95 to 1.05 |
| preamplifier hysteresis | slow sweep | 0.008 mV | 0.009 mV | 0.007 mV | at most 0.5 mV |
| preamplifier gain | | 8.57 | 8.81 | 6.70 | |
| preamplifier time constant | 2 mV step, nominal devices | 4.27 ns | 4.88 ns | 3.76 ns | budget 5 ns |
| residue at the strobe | after a full-scale step, nominal devices | 0.016 mV | 0.25 mV | 0.033 mV | budget 0.47 mV |
| preamplifier noise, input-referred | .noise estimate | 347 uV | 316 uV | 453 uV | budget 300 uV (missed) |
| latch decision, 0.25 LSB | | 0.55 ns | 2.19 ns | 0.32 ns | budget 15 ns |
| attenuation a | hold gain, input common mode VCM (VCM +- 25 mV) | 0.711 (0.710 to 0.712) | 0.730 (0.724 to 0.735) | 0.677 (0.676 to 0.678) | budget 0.74 (missed) |
| hold-to-DAC gain ratio | VCM (VCM +- 25 mV) | 1.00064 (1.00061 to 1.00062) | 0.99988 (0.99971 to 0.99994) | 1.00055 (1.00038 to 1.00071) | 0.998 to 1.002 |
| hold-to-DAC common mode c | input common mode VCM, VCM +- 25 mV | 0.046 to 0.054 mV | 0.018 mV | 0.011 to 0.018 mV | at most 0.2 mV |
| sampler tracking time constant | 0.3 to 0.9 V, input common mode VCM (VCM +- 25 mV) | 2.52 ns (2.52) | 2.90 ns (2.86 to 2.96) | 2.29 ns (2.29) | budget 3 ns |
| DAC settling to 0.1 LSB | MSB-1 step, 200 ohm reference, comparator as the load, VCM (VCM +- 25 mV) | 9.62 ns (9.50 to 9.84) | 22.4 ns (19.7 to 22.5) | 8.12 ns (8.06 to 8.17) | budget 8 ns (missed) |
| sampling aperture delay | against the falling edge of SAMPLE, VCM | -2.41 ns | -3.11 ns | -2.20 ns | |

The DAC settling figure is read on the top plates, which the comparator's
input gates load. What the row sees is the preamplifier's recovery from
saturation after the MSB-1 step, which moves the floating plates by 0.5 to
1 mV for tens of nanoseconds at ss_cold. In a trial that kept that recovery
off the low side (doc/attempts/dac_settling_2.md, not kept) the plates
settled 5.8 ns after the clock edge, so the array alone would meet the
budget (doc/design-notes.md). Every sampling row holds over the input
common-mode range. The CDAC input switches have their wells on VCM, because
on VDDA their body effect slowed the tracking at ss_cold to 3.09 ns with the
input common mode 25 mV below VCM (doc/attempts/tracking_common_mode_1.md).

The time constant and residue rows hold on nominal devices. Over the 16
mismatch samples at ss_cold (trim code 16, hand run on commit 001c315) the
time constant spans 3.80 to 6.33 ns and the residue 0.08 to 2.86 mV, because
the preamplifier's gain follows the bleed ratio (signoff/pending,
preamp_mismatch).

The power run is two runs on one stimulus. The analog run, with the logic
co-simulated, gives 40.6 uW from VDDA (the comparator's 24 uA tail is most of
it), 1.19 uW for the front's standard-cell receivers and drivers on VDDD,
0.21 uW of reference charge, and 1.2 uW counted for the 1 uA of IBIAS at the
supply. The conversion control, as standard-cell transistors driven by the
same clock and by the analog run's decisions, adds 10.2 uW, so the logic is
11.4 uW in all and the total 53.4 uW. The 40 uW stretch figure is missed
because the preamplifier's current was doubled in the second cut to meet its
time constant and noise.

## Offset before and after trim

The offset bench simulates the comparator and bias alone over 16 fixed-seed
mismatch samples. For each sample the production trim runs through d_cosim
at 27 C and 1.2 V, and the untrimmed offset is measured there directly as the
mean of the thresholds at codes 15 and 16 (TEST low), once a sample, in the
run of the 0 C and 1.08 V condition. The trimmed comparator is then measured
at 0 and 85 C and 1.08 and 1.32 V, at zero residue and near +0.45 V (FLIP low)
and -0.45 V (FLIP high) as a conversion sees them. Each threshold is found by
a successive-approximation search of 9 bits over +-16 mV, 62.5 uV a code. d is
half the difference of the two large-residue thresholds. The table is printed
by doc/plots.py from the run folders of CI run 278233f.

| | over 16 samples |
|---|---|
| untrimmed offset, 27 C, 1.2 V | -7.61 to +5.08 mV (3.10 mV rms) |
| trimmed offset, 0 to 85 C, 1.08 to 1.32 V | -1.97 to +1.41 mV (offset_trimmed, limit 5 mV) |
| d, 0 to 85 C, 1.08 to 1.32 V | largest magnitude 1.40 mV (offset_d, limit 2.1 mV) |

| sample | trim code | untrimmed (mV) | trimmed, 4 conditions (mV) | d, 4 conditions (mV) |
|---|---|---|---|---|
| 1 | 13 | +3.92 | -1.91 to +0.03 | -0.15 to -0.04 |
| 2 | 17 | -2.33 | +0.34 to +0.91 | -0.93 to -0.91 |
| 3 | 15 | +0.86 | -0.66 to -0.22 | -0.91 to -0.87 |
| 4 | 15 | +1.64 | +0.34 to +0.97 | -0.67 to -0.56 |
| 5 | 15 | +1.61 | +0.40 to +0.72 | -0.90 to -0.87 |
| 6 | 17 | -1.70 | +0.59 to +1.41 | -0.90 to -0.87 |
| 7 | 13 | +4.64 | -0.91 to +1.41 | +1.19 to +1.22 |
| 8 | 17 | -3.39 | -0.91 to +0.34 | +0.14 to +0.19 |
| 9 | 13 | +5.08 | -0.41 to +0.90 | -0.06 to +0.03 |
| 10 | 14 | +1.70 | -1.16 to +0.09 | +0.50 to +0.53 |
| 11 | 19 | -7.61 | -1.90 to +0.88 | -0.72 to -0.21 |
| 12 | 15 | -0.05 | -1.97 to -1.53 | -0.74 to -0.62 |
| 13 | 16 | -0.67 | +0.47 to +1.09 | -0.28 to -0.23 |
| 14 | 15 | +0.83 | -0.41 to +0.59 | +0.82 to +0.90 |
| 15 | 15 | +1.55 | +0.47 to +1.03 | +0.76 to +0.83 |
| 16 | 16 | -1.05 | +0.53 to +1.21 | -1.40 to -1.34 |

The trimmed offsets straddle zero, because of the half step in test mode, and
stay within about one trim step (1.98 mV) of it over temperature and supply.
Each threshold is known to one search code (62.5 uV), so each d to about
+-0.06 mV.

## Layout

![Comparator layout](comparator_layout.png)

The comparator with its trim DAC is drawn by layout/comparator.py from the
netlist in analog/comparator.spice, with the kit's PCells. The rows run, from
the bottom: the crossbar switches with the FLIP chain, the trim array, the
tails, the input cross-quad (each device split into halves on diagonal
corners, the two devices of an output side by side with their drains facing),
the steering pairs, the loads mirrored about the equaliser switch, the
mirror-symmetric StrongARM latch, and the equaliser delay chain with the rest
of the logic. Every row sits inside its own tie ring, nets that span rows are
joined by short Metal4 jumpers near their terminals, complementary nets take
mirrored tracks, and every port is labelled on Metal4. The cell is
68.5 x 335.6 um (23,003 um^2).

In CI run 278233f, `signoff run signoff/comparator.toml` passes DRC (the kit's
KLayout deck), LVS (Magic and netgen, 176 devices and 17 ports), extraction
(1324 fF of wiring in all) and the preamplifier hysteresis row on the
extracted netlist at all three corners (at most 0.015 mV), and catches the
planted missing n-well via. The project's own LU.b and wide-metal spacing
script finds no violation.

The extracted comparator is not yet used in the macro rows. Each
preamplifier output carries 35 and 38 fF of wiring against an own node
capacitance of about 45 fF, and on the extraction the preamp bench reads a time
constant of 10.3 ns at tt and 11.0 ns at ss_cold, and a residue of 1.14 mV at
ss_cold (same run). On an earlier drawing (commit c9ce703) the extracted latch
decided correctly (1.29 ns at tt, 5.06 ns at ss_cold) and the macro's transfer
bench read 2 LSB on the extraction. A trial preamplifier sized for the
wiring (doc/attempts/comparator_in_macro_1.md) meets its time constant and
residue on its own extraction (4.34 ns and 0.12 mV at ss_cold), but with it
in the macro the transfer bench reads 2 LSB and the hold-to-DAC gain ratio
0.987 at tt (hand runs, extracted comparator), because the drawn
interchanges put about 40 fF more on the hold pair than on the DAC pair. A
second trial with the interchanges under the input quad balanced the pairs
(gain ratio 1.0005 at tt), but every flipped conversion then read 13 codes
low (doc/attempts/comparator_in_macro_2.md). The macro rows therefore run on
the comparator schematic, and the item is listed in signoff/pending.

## Plots

![Transfer error](transfer.png)

![Twelve conversions](twelve_codes.png)

![Trim DAC](trim_steps.png)

![Offsets over the mismatch samples](offsets.png)

The plots are drawn by doc/plots.py from the run folders of CI run 278233f
(schematic).

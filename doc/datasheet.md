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
difference c between them stays under 0.14 mV at every corner (sampling
bench), against the 0.2 mV that the SNDR budget allows. VCM itself is not
derived inside the macro, and a difference m between VCM and (REFP + REFM)/2
adds to the comparator's large-signal error d as 2 a m f, about 0.4 LSB a
millivolt at the last decisions. The budget leaves about +-0.2 mV for m, so
VCM should come from the same ladder as the references.

## Performance

Corners are tt (27 C, 1.2 V), ss_cold (0 C, 1.08 V) and ff_hot (85 C,
1.32 V), with REFP, REFM and VCM at 0.9, 0.3 and 0.6 V from 200 ohm sources and
the input from 500 ohm. All figures are schematic. The sampler and CDAC rows
come from `.ci/run` in a clean clone of commit 3535546 (run A), which holds
this commit's sampler and CDAC. The comparator rows come from `.ci/run` in a
clean clone of commit 90931c8 (run B), which holds this commit's comparator.
The whole-macro rows come from single `signoff sim` runs on commit c9ce703 at
the corners filled in; the empty cells of those rows were not run on this
combination. Power, trim and transfer are specified at tt, and power-down
current at ff_hot. The range crossings and the run at +25 mV input common
mode are in doc/crossings.md.

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| resolution | | 8 bit | | | |
| full scale | differential | +-0.6 V | | | |
| conversion rate | 16 MHz clock | 1 MS/s | | | |
| largest code error, 32 DC levels | | 1 LSB | | | at most 1 LSB |
| largest code error, 5/12 fs sine | twelve conversions | 2 LSB | 2 LSB | | at most 2 LSB |
| first valid conversion after EN | DC input | | 1.375 us | | at most 2 us |
| first code after EN against steady state | | | 0 LSB | | at most 1 LSB |
| power at 1 MS/s | logic as standard cells | 52.5 uW | | | at most 80 uW |
| production trim on the macro, TEST entered mid-conversion | distance of the code from 15.5 | 0.5 | | | budget 2.5 |
| power-down current, VDDA and references | EN low | | | 0.454 uA | at most 0.5 uA |
| trim range from untrimmed | | 30.36 mV | | | at least 30 mV |
| trim step, largest (smallest) | | 1.976 (1.943) mV | | | at most 2 mV |
| test-mode half step | over half the 15 to 16 step | 0.997 | | | 0.95 to 1.05 |
| preamplifier hysteresis | slow sweep | 0.008 mV | 0.009 mV | 0.007 mV | at most 0.5 mV |
| preamplifier gain | | 9.30 | 9.70 | 6.75 | |
| preamplifier time constant | 2 mV step | 4.59 ns | 5.26 ns | 3.82 ns | budget 5 ns (missed at ss_cold) |
| residue at the strobe | after a full-scale step | 0.06 mV | 0.83 mV | 0.11 mV | budget 0.47 mV (missed at ss_cold) |
| preamplifier noise, input-referred | .noise estimate | 328 uV | 297 uV | 444 uV | budget 300 uV (missed at tt and ff_hot) |
| latch decision, 0.25 LSB | | 0.54 ns | 1.96 ns | 0.32 ns | budget 15 ns |
| attenuation a | hold gain, input common mode VCM (VCM +- 25 mV) | 0.78 (0.77 to 0.80) | 0.83 (0.82 to 0.84) | 0.69 (0.68 to 0.71) | budget 0.74 (missed at ff_hot) |
| hold-to-DAC gain ratio | VCM (VCM +- 25 mV) | 1.00071 (1.00064 to 1.00076) | 0.99955 (0.99931 to 0.99979) | 1.00078 (1.00062 to 1.00091) | 0.998 to 1.002 |
| hold-to-DAC common mode c | input common mode VCM, VCM +- 25 mV | 0.04 to 0.05 mV | 0.04 to 0.06 mV | 0.02 to 0.03 mV | at most 0.2 mV |
| sampler tracking time constant | 0.3 to 0.9 V | 2.50 ns | 2.98 ns (3.09 at VCM - 25 mV) | 2.26 ns | budget 3 ns |
| DAC settling to 0.1 LSB | MSB-1 step, 200 ohm reference | 6.61 ns | 7.87 ns | 6.00 ns | budget 8 ns |
| sampling aperture delay | against the falling edge of SAMPLE | -2.52 ns | -3.18 ns | -2.21 ns | |

The power run is two runs on one stimulus (hand run on commit c9ce703). The
analog run, with the logic co-simulated, gives 39.7 uW from VDDA (the
comparator's 24 uA tail is most of it), 1.2 uW for the front's standard-cell
receivers and drivers on VDDD, 0.21 uW of reference charge, and 1.2 uW
counted for the 1 uA of IBIAS at the supply. The conversion control, as
standard-cell transistors driven by the same clock and by the analog run's
decisions, adds 10.2 uW, so the logic is 11.4 uW in all and the total
52.5 uW. The 40 uW stretch figure is missed because the preamplifier's current
was doubled in the second cut to meet its time constant and noise.

## Offset before and after trim

The offset bench simulates the comparator and bias alone over 16 fixed-seed
mismatch samples. For each sample the production trim runs through d_cosim
at 27 C and 1.2 V, and the untrimmed offset is measured there directly as the
mean of the thresholds at codes 15 and 16 (TEST low), once a sample, in the
run of the 0 C and 1.08 V condition. The trimmed comparator
is then measured at 0 and 85 C and 1.08 and 1.32 V, at zero residue and near
+0.45 V (FLIP low) and -0.45 V (FLIP high) as a conversion sees them. d is
half the difference of the two large-residue thresholds. The table is printed
by doc/plots.py from the run folders of run B (commit 90931c8, the same
comparator and offset ramps; the untrimmed offset was then measured in every
run of a sample, and the table takes the first).

| | over 16 samples |
|---|---|
| untrimmed offset, 27 C, 1.2 V | -3.74 to +4.39 mV (2.49 mV rms) |
| trimmed offset, 0 to 85 C, 1.08 to 1.32 V | -1.83 to +1.68 mV (offset_trimmed, limit 5 mV) |
| d, 0 to 85 C, 1.08 to 1.32 V | largest magnitude 1.46 mV (offset_d, limit 2.1 mV) |

| sample | trim code | untrimmed (mV) | trimmed, 4 conditions (mV) | d, 4 conditions (mV) |
|---|---|---|---|---|
| 1 | 16 | -0.02 | +0.18 to +1.18 | -0.12 to -0.05 |
| 2 | 17 | -1.99 | +0.18 to +1.18 | -0.82 to -0.75 |
| 3 | 13 | +4.14 | -1.83 to +0.18 | -0.81 to -0.75 |
| 4 | 13 | +3.89 | -1.83 to -0.32 | -0.81 to -0.40 |
| 5 | 16 | -1.27 | -0.33 to +0.18 | -1.12 to -0.75 |
| 6 | 16 | -1.27 | -0.82 to +0.18 | -1.12 to -0.75 |
| 7 | 13 | +4.39 | -0.82 to +1.18 | +0.94 to +1.00 |
| 8 | 16 | -1.02 | -0.82 to +1.68 | -0.07 to +0.30 |
| 9 | 15 | +1.45 | +0.18 to +0.68 | -0.12 to -0.05 |
| 10 | 17 | -2.49 | -0.82 to +0.68 | +0.58 to +0.65 |
| 11 | 17 | -3.74 | -1.32 to +0.68 | -0.76 to -0.42 |
| 12 | 15 | +2.45 | +0.68 to +1.18 | -0.82 to -0.75 |
| 13 | 16 | -0.52 | +0.68 to +1.18 | -0.12 to -0.05 |
| 14 | 16 | -1.52 | -1.32 to -0.32 | +0.94 to +1.00 |
| 15 | 15 | +1.20 | +0.18 to +1.18 | +0.61 to +1.00 |
| 16 | 17 | -2.74 | +0.18 to +1.67 | -1.46 to -1.11 |

The trimmed offsets now straddle zero, because of the half step in test mode.
The trimmed figures step by about 0.5 mV, the resolution of the bench's ramp
at zero residue. The large-residue ramps step by 0.7 mV, so each d is known to
about +-0.35 mV, and the worst d of 1.46 mV may be as high as 1.8 mV.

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
68.5 x 321.2 um (22,016 um^2).

`signoff run signoff/comparator.toml` on this netlist (a hand run on commit
c9ce703) passes DRC (the kit's KLayout deck), LVS (Magic and netgen, 164
devices and 17 ports), extraction (1269 fF of wiring in all) and the
preamplifier hysteresis row on the extracted netlist at all three corners (at
most 0.016 mV), and catches the planted missing n-well via. The project's own LU.b and wide-metal spacing
script finds no violation.

The extracted comparator is not yet used in the macro rows. Its latch
decides correctly (1.29 ns at tt, 5.06 ns at ss_cold, latch bench on the
extraction), but each preamplifier output carries
35 to 39 fF of wiring against an own node capacitance of about 45 fF, and on
that extraction the time constant read 10.9 ns and the macro's transfer bench
2 LSB. The macro rows therefore run on the comparator schematic, and the item
is listed in signoff/pending.

## Plots

![Transfer error](transfer.png)

![Twelve conversions](twelve_codes.png)

![Trim DAC](trim_steps.png)

![Offsets over the mismatch samples](offsets.png)

The plots are drawn by doc/plots.py from the run folders of run B (commit
90931c8). The transfer and twelve-code plots therefore show the second-cut
sampler and CDAC, and they have not been redrawn for this commit's.

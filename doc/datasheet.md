# SAR ADC macro on IHP SG13G2: datasheet (first cut)

The macro converts a differential input of +-(REFP - REFM) around VCM into an
8-bit offset-binary code, one conversion every 16 clocks of a 16 MHz clock.
Every figure below comes from a schematic simulation of the transistor
netlists in this repository, in the sign-off run named beside it; nothing is
extracted from a layout yet, and nothing comes from a model yet.

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.08 to 1.32 V |
| VDDD, VSSD | supply | logic supply, same range |
| VINP, VINN | input | analog input, VCM +- 0.3 V on each side |
| REFP, REFM, VCM | input | 0.9, 0.3 and 0.6 V |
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
| 0-3 | SAMPLE and DACRST high: the sampler tracks, the DAC top plates sit at VCM |
| 4 | the rising edge ends SAMPLE (the sampling instant); LATCH fires on the falling edge and decides d7 |
| 5 | FLIP rises if d7 = 0; C6 switches, d6 is decided |
| 6-11 | C5 to C0 switch one a cycle, d5 to d0 are decided |
| 12 | DOUT takes d7..d0, DVALID is high |
| 13-15 | idle |

After EN rises, a 2-clock synchroniser and an 8-clock wake delay come
first, so the first DVALID is high in the 23rd clock cycle after EN.

TEST is used directly by the logic and must change away from the rising
clock edge. The production trim (tb/trim_tester.sv) raises TEST with the
inputs at VCM and searches TRIM from the MSB, by a majority of 7 decisions a
bit.

## Performance

Corners are tt (27 C, 1.2 V), ss_cold (0 C, 1.08 V) and ff_hot (85 C,
1.32 V), with REFP, REFM and VCM at 0.9, 0.3 and 0.6 V from 200 ohm sources and
the input from 500 ohm. All figures are schematic, from the CI run of commit
c7faa31 (`signoff run signoff/sar_adc.toml` in a clean clone).

| parameter | condition | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| resolution | | 8 bit | | | |
| full scale | differential | +-0.6 V | | | |
| conversion rate | 16 MHz clock | 1 MS/s | | | |
| largest code error, 32 DC levels | | 1 LSB | | | at most 1 LSB |
| largest code error, 5/12 fs sine | twelve conversions | 1 LSB | 2 LSB | 1 LSB | at most 2 LSB |
| first valid conversion after EN | DC input | 1.375 us | 1.376 us | 1.375 us | at most 2 us |
| first code after EN against steady state | | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB |
| power at 1 MS/s | logic as standard cells | 34.7 uW | | | at most 80 uW |
| power-down current, VDDA and references | EN low | | | 0.647 uA | at most 0.5 uA (missed) |
| trim range from untrimmed | | 30.45 mV | | | at least 30 mV |
| trim step, largest (smallest) | | 1.989 (1.947) mV | | | at most 2 mV |
| preamplifier hysteresis | slow sweep | 0.005 mV | 0.011 mV | | at most 0.5 mV |
| preamplifier noise, input-referred | .noise estimate | 376 uV | | 515 uV | budget 300 uV (missed) |
| latch decision, 0.25 LSB | | | 2.13 ns | | budget 15 ns |
| sampler tracking time constant | | 0.93 ns | 1.78 ns | | budget 3 ns |

The 34.7 uW of the power run split into 20.9 uW from VDDA, 12.4 uW of logic
from VDDD (standard-cell transistors), 0.19 uW of reference charge, and
1.2 uW counted for the 1 uA of IBIAS at the supply.

Blank cells were not run at that corner: power, trim and transfer are
specified at tt, and power-down current at ff_hot.

## Offset before and after trim

The offset bench simulates the comparator and bias alone over 16 fixed-seed
mismatch samples. For each sample the production trim runs at 27 C and 1.2 V,
and the trimmed comparator is then measured at 0 and 85 C and 1.08 and 1.32 V.
The untrimmed offset is not measured directly: it is inferred from the code
that the trim chose, as (15.5 - code) times the 1.97 mV step.

| | worst or range over 16 samples |
|---|---|
| untrimmed offset, inferred from the trim code | -8.9 to +4.9 mV (3.1 mV rms) |
| trimmed offset, 0 to 85 C, 1.08 to 1.32 V | 3.61 mV (limit 5 mV) |
| d, the transition shift near +-0.5 V | -4.15 to +3.07 mV |

| sample | trim code | untrimmed, inferred (mV) | trimmed, worst of 4 conditions (mV) | d, range over 4 conditions (mV) |
|---|---|---|---|---|
| 1 | 15 | +1.0 | -1.61 | -2.53 to -2.13 |
| 2 | 15 | +1.0 | -1.61 | +2.25 to +2.67 |
| 3 | 15 | +1.0 | -1.21 | +2.64 to +3.07 |
| 4 | 15 | +1.0 | -1.61 | +1.05 to +1.47 |
| 5 | 13 | +4.9 | -2.81 | -1.75 to -1.33 |
| 6 | 14 | +3.0 | -1.22 | -1.76 to -1.33 |
| 7 | 15 | +1.0 | -0.81 | -4.15 to -4.13 |
| 8 | 16 | -1.0 | -1.61 | -0.16 to +0.27 |
| 9 | 17 | -3.0 | -1.21 | -0.55 to -0.16 |
| 10 | 15 | +1.0 | -3.61 | -1.75 to -1.73 |
| 11 | 14 | +3.0 | -1.61 | -0.95 to -0.93 |
| 12 | 20 | -8.9 | -2.81 | +2.65 to +3.07 |
| 13 | 17 | -3.0 | -2.01 | -0.93 to -0.53 |
| 14 | 15 | +1.0 | -0.82 | -1.76 to -1.33 |
| 15 | 14 | +3.0 | -1.21 | -0.56 to -0.53 |
| 16 | 16 | -1.0 | -0.81 | +0.25 to +0.67 |

The trimmed offset is signed as the comparator threshold at zero residue. d
is half the difference of the trimmed thresholds near +0.5 V (FLIP low) and
-0.5 V (FLIP high), as a conversion sees them.

Note that every trimmed offset is negative. The binary search keeps a bit
while the comparator still reads positive, so it ends on the highest code
whose threshold is below zero, and the trim leaves up to one step (about
2 mV) below zero at 27 C before any drift.

## Plots

![Transfer error](transfer.png)

![Twelve conversions](twelve_codes.png)

![Trim DAC](trim_steps.png)

The plots are drawn by doc/plots.py from the run folders of the sign-off run.

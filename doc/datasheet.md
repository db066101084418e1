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

PERFORMANCE_TABLE

## Offset before and after trim

OFFSET_TEXT

## Plots

![Transfer error](transfer.png)

![Twelve conversions](twelve_codes.png)

![Trim DAC](trim_steps.png)

The plots are drawn by doc/plots.py from the run folders of the sign-off run.

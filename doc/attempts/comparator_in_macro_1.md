# comparator_in_macro, attempt 1

The preamplifier was resized for the wiring of the drawn comparator, whose
outputs carry about 34 fF each on about 45 fF of their own. On the extraction
the ratio of gain to time constant stays near 0.95 per ns at ss_cold, so the
gain had to come down from about 8.8 to about 4.2. The changes:

| part | before (599b2eb) | now (7019479) |
|---|---|---|
| tail | 24 copies of 2u/2u | 32 copies |
| cross loads | 1.2u/0.3u ng=4 (0.8 of the diode) | 0.5u/0.3u ng=2 (0.33) |
| bleeders | 5.4u/2u ng=5 | 3.78u/1u ng=7 |
| bleeder bias | one reference copy, diode 0.53u/2u | three copies, diode 0.875u/1u |
| trim unit | 0.15u/3.43u | 0.15u/2.62u |
| equaliser delay | ten slow stages | eight |
| StrongARM inputs | 1u/0.13u | 0.5u/0.13u |
| row order | trim below tail and input | trim between tail and steering switches |
| pbias | ordinary net | sensitive net, own track |

Extracted figures are from the preamp bench in `signoff run
signoff/comparator.toml`, and the latch and noise benches on the same
extraction were run by `signoff sim` with a scratch configuration that gives
the comparator its layout (hand runs). Schematic figures are from `signoff sim
signoff/sar_adc.toml preamp noise latch --corner tt,ss_cold,ff_hot`. Columns
name the commit whose netlist and layout were run.

| figure | limit | corner | 599b2eb extracted | 7019479 extracted | 599b2eb schematic | 7019479 schematic |
|---|---|---|---|---|---|---|
| tau_ns | at most 5 | tt | 10.30 | 3.81 | 4.27 | 1.81 |
| | | ss_cold | 10.96 | 4.34 | 4.88 | 2.44 |
| | | ff_hot | 9.11 | 3.34 | 3.76 | 1.59 |
| residue_mv | at most 0.47 | tt | 0.37 | 0.14 | 0.016 | 0.002 |
| | | ss_cold | 1.14 | 0.12 | 0.25 | 0.041 |
| | | ff_hot | 0.14 | 0.050 | 0.033 | 0.016 |
| gain | | tt | 8.57 | 4.31 | 8.57 | 4.31 |
| | | ss_cold | 8.81 | 4.14 | 8.81 | 4.14 |
| | | ff_hot | 6.70 | 3.45 | 6.70 | 3.45 |
| hysteresis_mv | at most 0.5 | worst | 0.015 | 0.008 | 0.009 | 0.006 |
| supply_ua | | tt | 30.3 | 41.0 | 30.3 | 41.0 |
| | | ss_cold | 27.2 | 36.7 | 27.2 | 36.7 |
| | | ff_hot | 34.1 | 46.2 | 34.1 | 46.2 |
| latch decision_ns | at most 15 | tt | 1.26 | 1.74 | | 0.71 |
| | | ss_cold | 5.55 | 13.0 | | 4.94 |
| | | ff_hot | 0.76 | 0.99 | | 0.39 |
| noise_uv_rms | at most 300 | tt | 218 | 340 | 347 | 560 |
| | | ss_cold | 203 | 320 | 316 | 506 |
| | | ff_hot | 284 | 444 | 453 | 739 |

The schematic noise of 599b2eb is the figure that signoff/pending lists. The
gain and supply current do not depend on the wiring, so the two columns of a
commit agree.

On the schematic at tt the trim bench gives a range of 30.44 mV, a largest
step of 1.979 mV and a half-step ratio of 0.997 (`signoff sim
signoff/sar_adc.toml trim --corner tt`). The offset bench on four mismatch
samples at 85 C and 1.08 V (`signoff sim signoff/sar_adc.toml offset --corner
tt --samples 4 --at temp=85 --at vdd=1.08`) gives:

| sample | trim code | trimmed_mv | d_mv |
|---|---|---|---|
| limit | | at most 5 | at most 2.1 |
| 1 | 16 | 1.41 | 0.11 |
| 2 | 13 | 1.84 | 0.28 |
| 3 | 17 | 0.78 | 0.84 |
| 4 | 12 | 1.78 | 0.21 |

Three intermediate trials, on the same tail and trim unit, show why the
bleeders and the latch inputs changed too. With 2u-long bleeders, the
schematic residue at ss_cold read 0.80 mV. The equaliser pulls the saturated
high output down from vddp, that side's bleeder leaves triode, and its gate
charge kicks pbias down. The bleeders then carry more than the tail delivers,
and the output common mode stays high for tens of nanoseconds after the
pulse. With 1u-long bleeders the residue is 0.04 mV. With 1u StrongARM
inputs, the kickback at the strobe pulled the outputs from 4 mV apart to
-0.1 mV at ff_hot on the extraction, and the 0.25 LSB decision went the wrong
way. At 0.75u (an edit of that extraction) it still did.

The drawn comparator of 7019479 has no DRC errors, matches its schematic in
LVS, passes layout/rules.py, and `signoff run signoff/comparator.toml` ends
with SIGNOFF PASS. On the schematic the power bench gives 66.0 uW at tt
(limit 80, against 53.3 uW in the datasheet), and the power-down bench
0.443 uA at ff_hot (limit 0.5).

The macro benches that load the comparator were run on the schematic at
7019479 (`signoff sim signoff/sar_adc.toml sampling`, and `trim_macro
converter --corner tt`). DAC settling is 8.81 ns at tt, 15.9 ns at ss_cold
and 7.34 ns at ff_hot, against 9.56, 22.4 and 8.12 ns in signoff/pending.
The attenuation a is 0.698, 0.717 and 0.665, against 0.711, 0.730 and 0.677,
about 0.013 lower, likely from the input devices' larger gate charge at the
higher tail current (not checked). The twelve codes read 2 LSB at tt (limit
2), and the production trim on the macro ends half a code from the middle.

Three effects were seen and left open.

- At the crossing of ss, 0 C and 1.32 V the gain is 8.9, because the
  bleeders take more of each side's current at the higher supply and the
  loads run at 0.45 uA instead of 1.9 uA (2 um bleeders give 10.4 there, DC
  hand runs). The time constant
  there is 3.20 ns on the schematic (`signoff sim benches/crossings.toml
  preamp`) and 6.98 ns on the extraction (hand run of the preamp deck), against
  5.83 and 13.5 ns for 599b2eb.
- On the four offset samples the thresholds at the large residues (top_mv and
  bottom_mv) lie 4 to 12 mV from their nominal values, against at most 3.5 mV
  on the four samples of 599b2eb, which are other draws. The two move
  together, so d stays small. The likely cause is an offset behind the
  preamplifier, such as the latch's, which the trim at zero residue removes
  but which the lower gain at a large residue refers to the input enlarged.
  The search of the offset bench spans +-16 mV, so the 16-sample row may come
  close to it.
- The extracted latch decides in 13.0 ns at ss_cold, close to its 15 ns
  limit.

## The macro on this extraction

With the trial netlist and layout merged onto 278233f and the comparator's
layout key added to signoff/sar_adc.toml, so that every bench runs the
extracted comparator, `signoff sim` gave (hand runs, extracted comparator,
the other cells on their schematics):

| bench | corner | figure | limit | result |
|---|---|---|---|---|
| latch | ss_cold | decision_ns | at most 15 | 13.01 |
| converter | tt | code_error_lsb | at most 2 | 2 |
| transfer | tt | code_error_lsb | at most 1 | 2 (missed) |
| sampling, VCM | tt | gain_ratio | 0.998 to 1.002 | 0.98722 (missed) |
| | | hold_gain (a) | budget 0.74 | 0.649 (0.711 on the schematic) |
| | | settle_ns | at most 8 | 6.34 |
| | | tracking_ns | at most 3 | 2.52 |
| | | cm_match_mv | at most 0.2 | 0.034 |
| offset, 8 samples, 0 C, 1.32 V | tt | trimmed_mv | at most 5 | 0.10 to 2.28 |
| | | d_mv | at most 2.1 | 0.07 to 1.88 |

The transfer errors are a gain error: both ends read two codes short of
full scale (0 and 255 read 2 and 253) and mid-scale is right. The held
signal is 1.3% smaller than the DAC's, which the gain ratio shows too. The
extraction puts 71.7 fF on each of INP and INN against 52.7 fF on DACP and
DACN, and 124 to 128 fF on the hold gates against 107 to 108 fF on the DAC
gates. Most of it is coupling inside the interchanges, about 30 fF from each
hold input to the other side's gate (INP to gate_inn) against 20 to 22 fF on
the DAC side, which acts across the differential pair. The hold pair thus
carries about 40 fF more than the DAC pair. With the gates behind them, the
drawn comparator puts about 200 fF of wiring on each hold node and about
160 fF on each top plate.

Not kept in the macro. The preamplifier meets its time constant and residue
on the extraction, but the drawn interchanges take the macro out of
transfer_typical and hold_dac_gain and lower the attenuation further, and the
schematic noise estimate rises by 60%. The input nets must be drawn short and
balanced between the hold and DAC pairs before the macro can run on the
drawing. The trial stays on branch wire (7019479 to 0933739), and the main
line keeps the second-cut preamplifier.

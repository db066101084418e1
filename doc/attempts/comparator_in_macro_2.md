# comparator_in_macro, attempt 2

With the macro running on the extracted comparator (0c5f5c3), the hold inputs
carried about 19 fF more wiring than the DAC inputs, and their gate nets about
18 fF more. The two interchanges were drawn in the two bottom row pairs of the
cell, the hold one lowest, 90 to 140 um below the input quad. The hold gate
jumpers were about 40 um longer than the DAC ones and ran beside them
(22 fF between gate_inp and gate_dacl), and each hold input coupled 30 to
32 fF to each hold gate against 20 to 23 fF on the DAC side. The sampling
bench read a hold to DAC gain ratio of 0.9872.

The layout now draws the eight interchange switches as their own NMOS and
PMOS row pair right under the input quad (layout/comparator.py, c273cc4):

- The two switches of each input sit side by side, so the four inputs share
  the first track above each row in separate pieces. In a switch the input
  and gate risers alternate at minimum space up to the nearer of their two
  tracks, so every switch now couples its input to its gate alike.
- The DAC switches repeat the order of the hold switches two columns to the
  right, so every gate net spans the same four columns. A mirror-symmetric
  order, with the DAC switches between the hold switches, left the DAC gates
  on shorter tracks and read a gain ratio of 0.9973 with flip_gain_ratio at
  1.0011 (limit 1.001).
- The gate nets follow on their own tracks, with the nets of each gate pair
  swapped in the PMOS channel, so that every gate net has the same
  neighbours over both channels.
- The gate jumpers are placed so that the hold and DAC sides couple alike to
  outl and outr. Their coupling to the output is multiplied by the
  preamplifier's gain. With gate_inp 1.5 um from the outl jumper (3.05 fF
  against 1.01 fF on gate_dacl) the gain ratio was 0.9986, and with gate_inp
  farther out than gate_dacl (1.55 against 2.07 fF) it was 1.0016. The kept
  places give 2.42 against 1.80 fF, and DACN adds 0.76 fF on the DAC side.
  These trials were sampling runs at tt on uncommitted layouts.

Extracted wiring capacitance in fF, from `signoff extract
signoff/sar_adc.toml comparator`:

| net or pair | 0c5f5c3 | c273cc4 |
|---|---|---|
| INP | 71.7 | 32.6 |
| INN | 71.7 | 33.4 |
| DACP | 52.7 | 32.6 |
| DACN | 52.8 | 33.9 |
| gate_inp | 128.0 | 69.0 |
| gate_inn | 123.7 | 68.6 |
| gate_dacl | 108.3 | 70.3 |
| gate_dacr | 106.9 | 69.9 |
| INP to gate_inp, INN to gate_inn | 32.1, 29.9 | 14.3, 14.6 |
| INP to gate_inn, INN to gate_inp | 30.2, 31.4 | 14.5, 14.3 |
| DACN to gate_dacl, DACP to gate_dacr | 22.8, 20.4 | 14.6, 13.9 |
| DACN to gate_dacr, DACP to gate_dacl | 20.8, 22.0 | 13.9, 13.8 |
| gate_inp to gate_dacl, gate_inn to gate_dacr | 22.5, 22.1 | 1.6, 1.7 |
| gate_inp to gate_dacr, gate_inn to gate_dacl | 0.1, 2.1 | 4.1, 4.7 |
| gate_inp to outl, gate_inn to outr | 0.8, 0.8 | 2.4, 2.4 |
| gate_dacl to outl, gate_dacr to outr | 1.1, 1.0 | 1.8, 1.9 |
| outl, outr | 33.1, 34.8 | 36.9, 37.8 |
| flipb, flip_late | 22.7, 17.8 | 47.8, 42.0 |
| whole cell | 1280 | 1146 |

The outputs gained about 3 to 4 fF because they now pass the interchange rows
on their way from the steering row to the quad. The crossbar controls doubled
because their drivers stayed in the bottom row.

Sampling bench at tt, input common mode at VCM (`signoff sim
signoff/sar_adc.toml sampling --corner tt --at cm_offset=0`), extracted
comparator:

| figure | limit | 0c5f5c3 | c273cc4 |
|---|---|---|---|
| gain_ratio | 0.998 to 1.002 | 0.98722 | 1.00052 |
| hold_gain | | 0.6489 | 0.6718 |
| dac_gain | | 0.6573 | 0.6715 |
| flip_gain_ratio | 0.999 to 1.001 | 0.99979 | 1.00002 |
| cm_match_mv | at most 0.2 | 0.034 | 0.022 |
| tracking_ns | at most 3 | 2.520 | 2.520 |
| DAC settling (ns) | at most 8 | 6.34 | 6.22 |

The attenuation is still below the 0.711 at tt that the main line's
comparator schematic gives (CI run 278233f, the second-cut preamplifier). The
sampling bench was not run on this branch's comparator schematic.

The outputs' extra wiring slows the preamplifier a little. Preamp and latch
benches at ss_cold on the same extractions (`signoff sim signoff/sar_adc.toml
preamp latch --corner ss_cold`, one bench a run):

| figure | limit | 0c5f5c3 | c273cc4 |
|---|---|---|---|
| tau_ns | at most 5 | 4.34 | 4.47 |
| residue_mv | at most 0.47 | 0.121 | 0.112 |
| gain | | 4.14 | 4.14 |
| latch decision_ns | at most 15 | 13.01 | 12.61 |

The transfer bench at tt (`signoff sim signoff/sar_adc.toml transfer
--corner tt`, extracted comparator, c273cc4) reads 13 LSB against 1. Every
positive level converts exactly, and every negative level that is not
clipped reads 13 codes low, whatever its size. The negative levels are
converted with the DAC crossbar flipped (the bench puts its first two levels
on both sides of the flip). The likely cause is the flip's timing: the
crossbar's gate wiring (flipb 47.8 fF, flip_late 42.0 fF, 18.8 fF between
the two) and the slow stage's output flipd2 (8.4 against 5.2 fF) grew,
because the flip drivers stayed in the bottom row while the switches moved
up. A later swap overlaps the C6 step, which the CDAC delays by only 3.9 ns.
This was not checked in a waveform.

The drawn comparator of c273cc4 passes layout/rules.py, and `signoff run
signoff/comparator.toml` ends with SIGNOFF PASS (no DRC errors, LVS match,
preamp row met). The cell is 71.2 by 330.4 um, against 67.5 by 335.2 um.

Kept on branch wire2 for the input balance, but not in the main line,
because the macro is not ready. The flip drivers should move next to the
interchange (or the flip delay be measured on the extraction) before the
transfer bench is run again. The sampling rows at ss_cold, ff_hot and VCM +-
25 mV were not run.

# comparator_in_macro, attempt 3

The main line now carries the preamplifier of the first attempt and the
interchange drawing of the second, both redone from their records because
their branches were lost. The DAC crossbar then got a break-before-make drive
with its drivers beside its switches in place of the delayed flip, and the
macro configuration gives the comparator its layout, so every macro row runs
the extracted comparator.

| commit | what changed |
|---|---|
| 5fa28f7 | preamplifier sized for the drawing's wiring, interchanges drawn under the input quad (second attempt reproduced) |
| 867f559 | break-before-make crossbar, slow flip stages removed, control gates in the interchange rows |
| 894619f | the comparator's layout key in signoff/sar_adc.toml |
| c1c39b5 | two mirrored LATCH jumpers in the latch cluster |
| 4d65cda | the four input jumpers kept 4.8 um from every other jumper |

## Preamplifier

The sizes are those of the first attempt (7019479), applied to the
second-cut netlist of 284ed69:

| part | 284ed69 | 5fa28f7 |
|---|---|---|
| tail | 24 copies of 2u/2u | 32 copies |
| cross loads | 1.2u/0.3u ng=4 | 0.5u/0.3u ng=2 |
| bleeders | 5.4u/2u ng=5 | 3.78u/1u ng=7 |
| bleeder bias | one reference copy, diode 0.53u/2u | three copies, diode 0.875u/1u |
| trim unit | 0.15u/3.43u | 0.15u/2.62u |
| equaliser delay | ten slow stages | eight |
| StrongARM inputs | 1u/0.13u | 0.5u/0.13u |
| row order, bottom to top | switches, trim, tail, input, steering | switches, tail, trim, steering, interchange, input |
| pbias | ordinary net | sensitive net, own track |

The gain and supply current came out exactly as in the first attempt's
record (4.31, 4.14 and 3.45; 41.0, 36.7 and 46.2 uA at tt, ss_cold and
ff_hot), so nothing else was changed.

## Interchange under the input quad (5fa28f7)

The eight interchange switches are one NMOS and one PMOS row right under the
input quad. Each column holds one switch. From left to right the inputs run
INP, INP, DACN, DACN, INN, INN, DACP, DACP, so the two switches of each input
sit side by side, and the DAC columns repeat the hold columns two places to
the right. Every gate net then spans four columns (gate_inp in columns 1 and
5, gate_dacl in 3 and 7, and so on).

Above each row the four inputs share the first track in separate pieces, and
the gate nets follow one a track with an empty track between them. The PMOS
channel exchanges each hold gate with its DAC counterpart (gate_inp, gate_dacl,
gate_inn, gate_dacr in the NMOS channel, and gate_dacl, gate_inp, gate_dacr,
gate_inn in the PMOS channel), so that over the two channels every hold net
has the same riser lengths and track neighbours as its DAC counterpart. Packed
without empty tracks the gate nets carried about 88 fF each, with 19.7 fF
between gate_inp and gate_dacl. The empty tracks bring them to about 70 fF.

The gate jumpers of each side flank the output jumper at equal distances
(gate_inp 2.4 um left of outl, gate_dacl 2.4 um right of it, and their mates
mirrored). With the plain jumper search gate_inp sat 1.5 um from outl and
gate_dacl 3.1 um from it (3.0 against 1.0 fF), the placement that the second
attempt found to move the gain ratio to 0.9986. Flanking jumpers keep 2.4 um
from every other jumper, because gate_inp at 0.7 um from the DACN jumper put
1.5 fF more on DACN than on INP.

## Break-before-make crossbar (867f559)

The two slow flip stages are gone. FLIP and its inverse feed two NOR gates,
and each NOR takes the NMOS gate net of the other switch pair as its second
input. A pair's NMOS gate is the last of its two control nets to fall, so the
other pair starts to turn on only after both of its devices are off. Each of
the four control nets has its own minimum-length driver (2u/1u), and the NOR
outputs drive the PMOS gate nets first.

| net | drives | driven by |
|---|---|---|
| dac_straight | NMOS gates of the straight pair | xstraighton, from dac_straight_b |
| dac_straight_b | PMOS gates of the straight pair | xstraightoff, from straight_req = NOR(FLIP, dac_cross) |
| dac_cross | NMOS gates of the cross pair | xcrosson, from dac_cross_b |
| dac_cross_b | PMOS gates of the cross pair | xcrossoff, from cross_req = NOR(flip_b, dac_straight) |

The hold interchange is the same subcircuit with its four controls tied
straight (VDDA, VSSA, VSSA, VDDA). The inverter, the NORs and the straight
drivers sit in the interchange rows left of the switches and the cross
drivers right of them, so no control net leaves the two rows except FLIP. This
widens the cell from 71.2 to 93.1 um (334.0 um high, 31093 um^2 against
23445 um^2 at 5fa28f7).

Hand runs on the extraction (an ngspice deck with the comparator, the bias
block and the bench sources, typical passives at every corner, FLIP stepped
up at 100 ns and down at 200 ns; the extractions of 867f559 and c1c39b5 give
the same figures) measure the gap between the last device of one pair turning off and
the first of the other turning on, both taken where a gate net crosses VCM
(0.6 V), and the time from the FLIP edge to the new NMOS gate at 90% of the
supply:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap, FLIP rising (ns) | 0.30 | 0.49 | 0.21 |
| gap, FLIP falling (ns) | 0.28 | 0.46 | 0.20 |
| swap, FLIP rising (ns) | 1.27 | 1.92 | 0.93 |
| swap, FLIP falling (ns) | 1.57 | 2.41 | 1.13 |

The delayed flip that this replaces took 2.6 ns at tt on the schematic, and
longer on the drawing, where its control wiring doubled.

## Latch strobe (c1c39b5)

With the macro on the extraction of 867f559, the latch bench at ff_hot
(`signoff sim signoff/sar_adc.toml latch --corner ff_hot`, 894619f) found no
falling decision. The preamplifier outputs stood 4.0 mV apart in the right
sense at the strobe, but the StrongARM pulled decr low. The LATCH jumper ran
3.3 um beside the xl jumper over 24 um and nothing matched it on the xr side,
so the strobe coupled 0.53 fF to xl against 0.12 fF to xr. The rising strobe
lifted xl above xr and slowed the left side by more than the 0.25 LSB
(1.17 mV) that the bench applies, with the 0.5 um latch inputs. LATCH now has
two jumpers mirrored about the middle of the cell, which gives 0.17 fF on each
of xl and xr, and the same bench decides in 0.88 ns. LATCH gains 4.1 fF, and
the jumpers that made room for it moved (vddp 3.1 fF less, the equaliser
stages, held and EN within 2 fF). The preamplifier outputs and the
interchange nets changed by at most 0.23 fF.

## Top-plate shift across the swap (4d65cda)

The transfer bench at tt on the extraction of c1c39b5 (`taskset -c 6,7
signoff sim signoff/sar_adc.toml transfer --corner tt -j 2`, the four parts
on two cores) read 2 LSB against 1. No level read 13 codes low, so the
delayed-flip failure of the second attempt is gone. The positive levels read
as on the schematic of 278233f (exact up to +0.24 V, one code low from +0.30 V
up). Of the 16 negative levels, converted with the crossbar flipped, 12 read
one or two codes low, among them -0.049 V and -0.1 V (105 against 106).

The sampling bench of the same commit showed the swap moving the DAC
top-plate difference by -0.481 mV (flip_rail_mv) at tt, against the 0.3 mV
that the architecture allows (Blocks and budgets, comparator). The DACP jumper
ran 1.3 um beside the dac_straight jumper, which took 1.54 fF from DACP
against 0.16 fF from DACN, so the falling gate net pulled DACP down at every
swap. The four input jumpers now keep 4.8 um from every other jumper. At
4d65cda DACP carries 0.52 fF to dac_straight and 0.49 fF to dac_cross,
against 0.16 and 0.35 fF on DACN, and the same sampling run reads:

| figure | limit | c1c39b5 | 4d65cda |
|---|---|---|---|
| flip_rail_mv | at most 0.3 in size | -0.481 | -0.082 |
| gain_ratio | 0.998 to 1.002 | 1.00092 | 1.00073 |
| hold_gain | | 0.6723 | 0.6724 |
| dac_gain | | 0.6717 | 0.6719 |
| flip_gain_ratio | 0.999 to 1.001 | 1.00016 | 1.00018 |
| cm_match_mv | at most 0.2 | 0.054 | 0.058 |
| tracking_ns | at most 3 | 2.520 | 2.520 |
| settle_ns | at most 8 | 6.20 | 6.20 |

Both are `signoff sim signoff/sar_adc.toml sampling --corner tt --at
cm_offset=0 -j 1` with the extracted comparator and the sampler, CDAC and bias
on their schematics.

The transfer bench was started again on 4d65cda, with the four parts on one
core for their first 8 minutes and two after, and its parts passed the
bench's 1500 s limit for ngspice before they finished, so 4d65cda has no
transfer figure yet. The swap was then held back by two slow stages (the flip
shift records, doc/attempts/flip_shift_1.md to _3.md), and the transfer
figure of the design that followed is the README's, from a clean-clone CI
run.

## Extracted wiring capacitance

In fF, from `signoff extract signoff/comparator.toml comparator`. A net's
figure is the sum of every extracted capacitance on it, to ground or to
another net. The c273cc4 column is the second attempt's record.

| net or pair | c273cc4 | 5fa28f7 | c1c39b5 | 4d65cda |
|---|---|---|---|---|
| INP | 32.6 | 34.77 | 35.45 | 35.39 |
| INN | 33.4 | 35.00 | 35.54 | 35.46 |
| DACP | 32.6 | 34.79 | 36.02 | 35.22 |
| DACN | 33.9 | 36.65 | 36.18 | 35.78 |
| gate_inp | 69.0 | 70.96 | 71.24 | 71.21 |
| gate_inn | 68.6 | 68.68 | 69.29 | 68.72 |
| gate_dacl | 70.3 | 70.83 | 72.25 | 72.10 |
| gate_dacr | 69.9 | 67.20 | 68.38 | 68.29 |
| INP to gate_inp, INN to gate_inn | 14.3, 14.6 | 15.26, 14.19 | 15.26, 14.33 | 15.25, 14.18 |
| INP to gate_inn, INN to gate_inp | 14.5, 14.3 | 13.84, 15.24 | 13.83, 15.25 | 13.84, 15.24 |
| DACN to gate_dacl, DACP to gate_dacr | 14.6, 13.9 | 15.80, 13.85 | 15.83, 13.82 | 15.86, 13.86 |
| DACN to gate_dacr, DACP to gate_dacl | 13.9, 13.8 | 13.77, 15.70 | 13.78, 15.74 | 13.79, 15.75 |
| gate_inp to gate_dacl, gate_inn to gate_dacr | 1.6, 1.7 | 6.28, 6.34 | 6.11, 6.04 | 6.11, 6.04 |
| gate_inp to gate_dacr, gate_inn to gate_dacl | 4.1, 4.7 | 3.91, 4.13 | 3.60, 4.02 | 3.61, 4.02 |
| gate_inp to outl, gate_inn to outr | 2.4, 2.4 | 2.06, 2.00 | 2.37, 2.30 | 2.37, 2.30 |
| gate_dacl to outl, gate_dacr to outr | 1.8, 1.9 | 2.12, 1.95 | 2.44, 2.26 | 2.45, 2.26 |
| outl, outr | 36.9, 37.8 | 36.25, 37.37 | 37.36, 38.85 | 37.49, 38.73 |
| dac_straight, dac_straight_b |  |  | 31.54, 24.26 | 31.83, 24.04 |
| dac_cross, dac_cross_b |  |  | 27.04, 19.49 | 27.92, 19.64 |
| straight_req, cross_req, flip_b |  |  | 13.44, 17.10, 42.50 | 13.44, 17.10, 42.50 |
| whole cell | 1146 | 1154 | 1228 | 1261 |

At 5fa28f7 the crossbar controls were flipb 50.4 and flip_late 43.2 fF, and
the slow stage's output flipd2 8.4 fF, as in the second attempt. Hold less
DAC, in fF:

| pair | 5fa28f7 | c1c39b5 | 4d65cda |
|---|---|---|---|
| INP - DACN | -1.89 | -0.74 | -0.39 |
| INN - DACP | 0.21 | -0.48 | 0.24 |
| gate_inp - gate_dacl | 0.13 | -1.01 | -0.89 |
| gate_inn - gate_dacr | 1.48 | 0.91 | 0.43 |

Every pair is within 2 fF at every commit. Of the 33 fF that the whole cell
gained at 4d65cda, 40 fF is between VDDA and VSSA, whose jumpers the wider
spacing brought side by side, and the signal nets lost a few fF. At 5fa28f7 most of the DACN excess
is 1.8 fF to the flip_late jumper, which the break-before-make drive removed.
The gate nets now couple to each other across the empty tracks (6 fF between
gate_inp and gate_dacl). That coupling adds to both nets of a pair alike.

## Comparator sign-off

`signoff run signoff/comparator.toml` ended SIGNOFF PASS at each of the four
layout commits: no DRC errors, LVS matched, layout/rules.py clean, and the
planted fault (ntap_via_missing) caught by LVS. Its preamp bench runs on the
extraction. The residue is held to 0.34 mV, the budget that the architecture
(Blocks and budgets, comparator) sets at the comparator for a = 0.73, below
the 0.47 mV of the locked row.

| figure | limit | corner | 5fa28f7 | 867f559 | c1c39b5 | 4d65cda |
|---|---|---|---|---|---|---|
| hysteresis_mv | at most 0.5 | tt | 0.0071 | 0.0072 | 0.0072 | 0.0072 |
| | | ss_cold | 0.0081 | 0.0082 | 0.0082 | 0.0082 |
| | | ff_hot | 0.0068 | 0.0069 | 0.0069 | 0.0069 |
| tau_ns | at most 5 | tt | 3.95 | 3.99 | 3.99 | 3.99 |
| | | ss_cold | 4.43 | 4.48 | 4.48 | 4.48 |
| | | ff_hot | 3.46 | 3.49 | 3.49 | 3.49 |
| residue_mv | at most 0.34 | tt | 0.128 | 0.138 | 0.134 | 0.124 |
| | | ss_cold | 0.105 | 0.098 | 0.113 | 0.119 |
| | | ff_hot | 0.040 | 0.047 | 0.043 | 0.038 |
| gain | | tt, ss_cold, ff_hot | 4.31, 4.14, 3.45 | same | same | same |
| supply_ua | | tt, ss_cold, ff_hot | 41.0, 36.7, 46.2 | 41.0, 36.7, 46.1 | 41.0, 36.7, 46.1 | 41.0, 36.7, 46.1 |
| wiring_fF | | | 1154 | 1227 | 1228 | 1261 |

## The macro on this extraction

At c1c39b5 (the drawing) with 894619f's layout key, `signoff sim
signoff/sar_adc.toml preamp latch noise --corner tt,ss_cold,ff_hot -j 2`
runs the extracted comparator with the bias block on its schematic:

| bench | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| preamp | tau_ns | at most 5 | 3.99 | 4.48 | 3.49 |
| | residue_mv | at most 0.34 | 0.134 | 0.113 | 0.043 |
| | hysteresis_mv | at most 0.5 | 0.0072 | 0.0082 | 0.0069 |
| | gain | | 4.31 | 4.14 | 3.45 |
| | supply_ua | | 41.0 | 36.7 | 46.1 |
| latch | decision_ns | at most 15 | 1.66 | 12.84 | 0.88 |
| noise | noise_uv_rms | at most 300 | 332 | 313 | 433 |

On the extraction of 4d65cda the same benches (`signoff sim
signoff/sar_adc.toml latch noise --corner tt,ss_cold,ff_hot -j 1`) give a
decision in 1.65, 12.82 and 0.87 ns and noise of 332, 313 and 433 uV, and the
preamp bench of its comparator sign-off the figures of the table above.

The trim bench at tt (`signoff sim signoff/sar_adc.toml trim --corner tt
-j 1`, extracted comparator, c1c39b5 and again 4d65cda, the same figures) gives a range of 30.44 mV (at least 30),
a largest step of 1.979 mV and a smallest of 1.949 mV (1.94 to 2.00), and a
half-step ratio of 0.997 (0.95 to 1.05).

The sampling bench at tt with the input common mode at VCM (`signoff sim
signoff/sar_adc.toml sampling --corner tt --at cm_offset=0 -j 1`, extracted
comparator, c1c39b5, the sampler, CDAC and bias on their schematics):

| figure | limit | c273cc4 (second attempt) | c1c39b5 |
|---|---|---|---|
| gain_ratio | 0.998 to 1.002 | 1.00052 | 1.00092 |
| hold_gain | | 0.6718 | 0.6723 |
| dac_gain | | 0.6715 | 0.6717 |
| flip_gain_ratio | 0.999 to 1.001 | 1.00002 | 1.00016 |
| flip_rail_mv | | | -0.481 |
| cm_match_mv | at most 0.2 | 0.022 | 0.054 |
| tracking_ns | at most 3 | 2.520 | 2.520 |
| settle_ns | at most 8 | 6.22 | 6.20 |

The power-down bench at ff_hot (`signoff sim signoff/sar_adc.toml pd --corner
ff_hot -j 1`, extracted comparator, c1c39b5, logic co-simulated) reads
0.432 uA (at most 0.5), and 0.437 uA on 4d65cda, against 0.470 uA for the
third cut's schematic in the datasheet. The first attempt's schematic, with the same preamplifier and the
slow flip stages, read 0.443 uA.

The plot of the drawing in doc/comparator_layout.png is rendered from the
GDS of 4d65cda by layout/plot.py.

## Open points

- The noise estimate on the extraction is 332, 313 and 433 uV at tt, ss_cold
  and ff_hot, over the 300 uV row, which stays on the pending list. The
  preamplifier was not resized again, so supply current and noise are those
  of the first attempt's sizes.
- The extracted latch decides in 12.8 ns at ss_cold, against 15 ns.
- transfer_typical read 2 LSB on the extraction of c1c39b5 and has not been
  run on 4d65cda, whose top-plate shift across the swap is six times smaller.
  It is the next run, on at least two free cores so that each part stays
  within the bench's 1500 s.
- The sampling bench of this commit toggles FLIP on its own, not in the
  controller's cycles after a d7 strobe, so the top-plate shift across the
  exchange (flip_rail_mv) has no row yet. The sampling rows at ss_cold,
  ff_hot and VCM +- 25 mV, the converter and wake benches and the offset bench
  over the mismatch samples were not run on the extraction.
- The break-before-make drive widens the cell by 22 um. Drawing the control
  gates as their own row pair next to the interchange rows would keep the
  width of 71 um, at the cost of longer control nets.
- The hold and DAC gate nets couple 6 fF to each other across the empty
  tracks, and the whole cell carries 1228 fF of wiring.

## After this record

Two slow stages (0.3u/1.5u) now take FLIP to the crossbar's NOR gates, so
that the swap comes inside the equaliser pulse, after the outputs have
closed (f7d4ad5). Drawn in the interchange rows, they moved the hold
gate nets 2 to 3 fF off their DAC counterparts. Drawn with the other logic
at the top, they moved one of LATCH's mirrored jumpers beside the vddp jumper
(0.68 fF from LATCH to decl against 1.30 fF to decr), and the latch bench at
ff_hot found no rising decision for 0.25 LSB. In the bottom row with the trim
and test inverters (3ac0e68) the latch's nets carry the same wiring as at
4d65cda and every hold net is within 1 fF of its DAC counterpart:

| net | 4d65cda | 3ac0e68 |
|---|---|---|
| INP, INN | 35.39, 35.46 | 35.31, 35.49 |
| DACP, DACN | 35.22, 35.78 | 35.32, 35.78 |
| gate_inp, gate_dacl | 71.21, 72.10 | 71.18, 72.16 |
| gate_inn, gate_dacr | 68.72, 68.29 | 68.75, 68.32 |
| decl, decr (total) | 12.93, 12.79 | 12.93, 12.79 |
| flipd, flip_late | | 8.04, 17.40 |

`signoff run signoff/comparator.toml` ends SIGNOFF PASS at 3ac0e68. The
latch bench on its extraction decides in 1.62, 12.82 and 0.87 ns at tt,
ss_cold and ff_hot (`signoff sim signoff/sar_adc.toml latch sampling preamp
noise --corner tt,ss_cold,ff_hot -j 6`, hand run).

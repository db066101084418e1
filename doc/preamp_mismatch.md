# Preamplifier over mismatch

The bleeders carry about 93% of each side's preamplifier current (16.4 uA
against 1.3 uA in the loads, operating point at tt on the schematic of commit
13c5b6c, hand run), so a few percent of mismatch in them moves the load
current, the gain, the output time constant and the residue a long way. The preamp row holds the time constant
and the residue on nominal devices only. This record measures both on each of
the offset row's 16 mismatch samples at ss_cold, each sample at its own
trimmed code, and judges them against the same limits: at most 5 ns and at
most 0.34 mV.

## Bench

benches/preamp_mismatch.py is a command bench on the comparator and bias. For
each sample it first runs the offset bench's own trim deck, in which the
production trim tester searches TRIM at 27 C and 1.2 V, and then measures the
preamplifier at the code found, at the corner. Both decks are built on the
offset bench's fixture, so the kit devices come in the same order as in the
offset row's decks (the IBIAS mirror, bias, comparator, output load) and a
sample draws the same mismatch from the same seed. The trim runs on the
corner's process, as a slow die is trimmed in production, so a code can differ
from the one the offset row finds for that sample at tt (sample 2: 18 at ss,
17 at tt).

The measurement is that of benches/preamp.sp, with its 500 ohm sources, its
stimulus and its strobes:

| figure | taken from |
|---|---|
| gain | slope of the output differential at its zero crossing, DC sweep of +-32 mV |
| residue_mv | output 23 ns after the +-0.3 V steps back to 1 mV, against the settled output, over the gain |
| tau_ns | decay of the 1 mV to -1 mV step between 5 and 15 ns |

As a check on the second-cut preamplifier's schematic, sample 13, whose
trimmed code was 16, was also run through the preamp bench's own deck with
that sample's header (hand run). It gave a gain of 7.867, 4.490 ns and
0.256 mV, the same as the bench.

`make preamp-mismatch` runs `signoff sim benches/preamp_mismatch.toml
preamp_mismatch --samples 16 -j 2` and then writes the table below to
build/sim/preamp_mismatch/table.md with `python3 benches/preamp_mismatch.py
table`. The configuration holds ss_cold alone and gives the comparator its
layout, so the runs use the same gathered extraction as the macro's rows
(make extract). CI does not run it. Its last run took 4.1 minutes with eight
runs at once (`make preamp-mismatch SIM_JOBS=8`).

## Result

Extracted comparator of commit 13c5b6c (Magic's extraction with each
schematic transistor's fingers gathered into one, bias on its schematic):
the table that `make preamp-mismatch` writes, from its 16 runs with the DC
sweep at +-32 mV (hand run on this machine). The drawing of commit ccbaa23
is the same, and its run gave the same table.

| sample | trim code | tau_ns | residue_mv | gain |
|---|---|---|---|---|
| 1 | 14 | 4.09 | 0.941 | 4.11 |
| 2 | 18 | 4.77 | 1.201 | 5.07 |
| 3 | 16 | 4.03 | 0.371 | 4.18 |
| 4 | 16 | 3.92 | 0.464 | 4.04 |
| 5 | 17 | 4.05 | 0.075 | 4.13 |
| 6 | 13 | 4.20 | 0.883 | 4.34 |
| 7 | 11 | 3.93 | 0.226 | 3.78 |
| 8 | 15 | 3.82 | 0.550 | 4.12 |
| 9 | 16 | 3.76 | 0.438 | 3.74 |
| 10 | 16 | 3.89 | 0.572 | 4.03 |
| 11 | 16 | 4.36 | 0.588 | 4.80 |
| 12 | 17 | 4.19 | 0.324 | 4.30 |
| 13 | 17 | 4.32 | 0.188 | 4.49 |
| 14 | 18 | 4.74 | 0.256 | 4.76 |
| 15 | 16 | 3.95 | 0.059 | 3.93 |
| 16 | 17 | 3.56 | 0.241 | 3.50 |

Worst time constant 4.77 ns (sample 2), worst residue 1.201 mV (sample 2).

The time constant spans 3.56 to 4.77 ns, within 5 ns on every sample, and
the residue 0.059 to 1.20 mV (9 of 16 over 0.34 mV, worst sample 2). The gain
spans 3.5 to 5.1. The trim also cancels the StrongARM's offset, which the
preamplifier's gain refers to the input several times larger, so at codes
far from 16 the preamplifier's own threshold lies several millivolts off;
the DC sweep spans +-32 mV, the offset search's range, so that every sample
gives a figure. The residue at the trimmed codes misses on most samples.

The draws follow the order of the devices in the gathered netlist, which
keeps the extraction's order, so they change whenever the drawing gains or
loses devices. The records below and the two attempts were made on other
draws.

Drawing of commit 9ba32da, with the cross-coupled loads at W2 = 0.8 W1 (4u
and 3.2u at 0.2 um, 2.45u bleeders), not kept: the time constant spanned 3.59
to 5.44 ns (sample 6 over 5 ns) and the residue 0.100 to 1.99 mV (13 of 16
over 0.34 mV), with a gain of 3.1 to 5.4. A second set of 16 draws (seed 7)
on both drawings shows that the loads, not the draws, widen the spread
(doc/design-notes.md, Preamplifier loads back at a third).

Drawing of commit 9b9e347, whose trim units sat on NBIAS, with 3.78u
bleeders: the time constant spanned 4.22 to 5.57 ns (sample 12 over 5 ns)
and the residue 0.035 to 2.27 mV (12 of 16 over 0.34 mV, worst sample 6),
with a gain of 3.7 to 6.5. doc/attempts/preamp_mismatch_1.md shows that most
of that residue is the equaliser's rebuild of each sample's trimmed output,
which every decision shares: against a strobe with no step before it, 13 of
the 16 samples were within 0.34 mV, and samples 14, 6 and 16 gave 0.55, 0.42
and 0.38 mV. doc/attempts/preamp_mismatch_2.md tries bleeders of twice the
area and bleeders a tenth narrower (a smaller bleed share) on those samples;
neither is kept.

Earlier records. Extracted comparator of commit d2b269b, every finger its own
transistor: the time constant spanned 3.89 to 5.36 ns (2 of 14 over 5 ns) and
the residue 0.04 to 1.20 mV (10 of 14 over 0.34 mV); samples 4 and 14 trimmed
to codes 9 and 5 and gave no figure. On the drawing of 0b88c97 samples 1 and
2 gave 5.22 and 5.14 ns and 0.83 and 1.04 mV (hand run on 1243327).

The same target on the second-cut preamplifier's schematic (commit b3192a0)
gave 4.12 to 6.36 ns and 0.19 to 4.24 mV, with 4 and 14 of 16 samples over
the two limits.

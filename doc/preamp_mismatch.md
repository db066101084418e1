# Preamplifier over mismatch

The bleeders carry about 90% of each side's preamplifier current, so a few
percent of mismatch in them moves the load current, the gain, the output time
constant and the residue a long way. The preamp row holds the time constant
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
from the one the offset row finds for that sample at tt (sample 1: 12 at ss,
13 at tt).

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
(make extract). CI does not run it. Its last run took about 11 minutes with two
runs at once, beside other simulations.

## Result

Extracted comparator of commit 9b9e347 (Magic's extraction with each
schematic transistor's fingers gathered into one, bias on its schematic):
the table that `make preamp-mismatch` writes, from its 16 runs with the DC
sweep at +-32 mV (hand run on this machine).

| sample | trim code | tau_ns | residue_mv | gain |
|---|---|---|---|---|
| 1 | 19 | 4.55 | 0.185 | 4.31 |
| 2 | 17 | 4.90 | 0.540 | 4.72 |
| 3 | 13 | 4.47 | 0.738 | 4.20 |
| 4 | 12 | 4.50 | 0.378 | 4.08 |
| 5 | 14 | 4.26 | 0.569 | 4.12 |
| 6 | 9 | 4.56 | 2.267 | 3.98 |
| 7 | 9 | 4.65 | 1.167 | 3.74 |
| 8 | 19 | 4.23 | 0.316 | 3.82 |
| 9 | 20 | 4.49 | 0.110 | 3.97 |
| 10 | 15 | 4.61 | 0.763 | 4.59 |
| 11 | 17 | 4.22 | 0.534 | 3.91 |
| 12 | 15 | 5.57 | 0.035 | 6.48 |
| 13 | 11 | 4.60 | 1.232 | 4.23 |
| 14 | 17 | 4.65 | 1.109 | 4.52 |
| 15 | 17 | 4.80 | 0.364 | 4.53 |
| 16 | 26 | 4.85 | 0.620 | 4.28 |

Worst time constant 5.57 ns (sample 12), worst residue 2.267 mV (sample 6).

The trim also cancels the StrongARM's offset, which the preamplifier's gain
of about 4 refers to the input about four times larger, so at codes far from
16 the preamplifier's own threshold lies several millivolts off. With a
+-6 mV sweep samples 6 and 16 (codes 9 and 26) found no crossing and gave no
figure; the sweep now spans +-32 mV, the offset search's range, and the
other 14 samples' figures are unchanged by it. The time constant spans 4.22 to 5.57 ns
(sample 12 over 5 ns) and the residue 0.035 to 2.27 mV (12 of 16 over
0.34 mV, worst sample 6). The gain spans 3.7 to 6.5. The residue at the
trimmed codes misses on most samples, as it did on the drawing before.
doc/attempts/preamp_mismatch_1.md
shows that most of this residue is the equaliser's rebuild of each sample's
trimmed output, which every decision shares: against a strobe with no step
before it, 13 of the 16 samples are within 0.34 mV, and samples 14, 6 and 16
give 0.55, 0.42 and 0.38 mV (hand runs of the +-6 mV decks with one strobe
added, samples 6 and 16 over the gains above). doc/attempts/preamp_mismatch_2.md tries
bleeders of twice the area and bleeders a tenth narrower (a smaller bleed
share) on the same samples; neither is kept.

The draws follow the order of the devices in the gathered netlist, which
keeps the extraction's order, so they are other draws than those of the
earlier records below, and a transistor now draws the kit's mismatch once
for all its fingers, as in the schematic.

Earlier records. Extracted comparator of commit d2b269b, every finger its own
transistor: the time constant spanned 3.89 to 5.36 ns (2 of 14 over 5 ns) and
the residue 0.04 to 1.20 mV (10 of 14 over 0.34 mV); samples 4 and 14 trimmed
to codes 9 and 5 and gave no figure. On the drawing of 0b88c97 samples 1 and
2 gave 5.22 and 5.14 ns and 0.83 and 1.04 mV (hand run on 1243327).

The same target on the second-cut preamplifier's schematic (commit b3192a0)
gave 4.12 to 6.36 ns and 0.19 to 4.24 mV, with 4 and 14 of 16 samples over
the two limits.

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
| gain | slope of the output differential at its zero crossing, DC sweep of +-6 mV |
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
layout, so the runs use its extraction. CI does not run it. It takes about
17 CPU minutes.

## Result

Extracted comparator of commit d2b269b (the preamplifier sized for its
wiring, bias on its schematic): the 16 runs of `make preamp-mismatch`. Make
stopped at the table step, because two samples gave no figure.

| sample | trim code | tau_ns | residue_mv | gain |
|---|---|---|---|---|
| 1 | 12 | 4.42 | 0.965 | 4.21 |
| 2 | 21 | 5.36 | 0.314 | 4.61 |
| 3 | 18 | 4.74 | 0.384 | 4.05 |
| 4 | 9 | | | |
| 5 | 16 | 3.89 | 0.371 | 3.44 |
| 6 | 13 | 4.93 | 0.213 | 4.55 |
| 7 | 14 | 4.92 | 0.334 | 4.81 |
| 8 | 14 | 4.41 | 0.360 | 3.95 |
| 9 | 12 | 4.43 | 0.323 | 3.82 |
| 10 | 16 | 4.45 | 0.041 | 4.07 |
| 11 | 13 | 4.98 | 1.197 | 4.28 |
| 12 | 18 | 4.13 | 0.463 | 3.50 |
| 13 | 19 | 5.29 | 0.474 | 4.74 |
| 14 | 5 | | | |
| 15 | 14 | 4.46 | 0.337 | 3.92 |
| 16 | 16 | 4.83 | 0.233 | 4.90 |

Samples 4 and 14 trim to codes 9 and 5. The trim also cancels the
StrongARM's offset, which the preamplifier's gain of about 4 refers to the
input four times larger than before, so at those codes the preamplifier's own
threshold lies beyond the +-6 mV of the bench's DC sweep, and the gain
measure found no crossing. Of the other 14, the time constant spans 3.89 to
5.36 ns (samples 2 and 13 over 5 ns) and the residue 0.04 to 1.20 mV (10 of
14 over 0.34 mV, worst sample 11). The gain spans 3.4 to 4.9, much narrower
than the 6.6 to 12.5 of the second-cut preamplifier, but the residue at the
trimmed codes still misses on most samples.

The draws follow the order of the devices in the extracted netlist, which
changes with the drawing. On the drawing of 0b88c97 (delay stages in the
bottom row) samples 1 and 2 trim to codes 14 and 9 and give 5.22 and 5.14 ns
and 0.83 and 1.04 mV (`signoff sim benches/preamp_mismatch.toml
preamp_mismatch --samples 2`, hand run on 1243327), both over the two limits.
The full table was not run again on that drawing.

The same target on the second-cut preamplifier's schematic (commit b3192a0)
gave 4.12 to 6.36 ns and 0.19 to 4.24 mV, with 4 and 14 of 16 samples over
the two limits.

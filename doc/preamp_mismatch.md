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

As a check, sample 13, whose trimmed code is 16, was also run through the
preamp bench's own deck with that sample's header (hand run, schematic). It
gave a gain of 7.867, 4.490 ns and 0.256 mV, the same as the table below.

`make preamp-mismatch` runs `signoff sim benches/preamp_mismatch.toml
preamp_mismatch --samples 16 -j 2` and then writes the table below to
build/sim/preamp_mismatch/table.md with `python3 benches/preamp_mismatch.py
table`. The configuration holds ss_cold alone, and CI does not run it. It
takes 17 CPU minutes, 8.5 minutes on 2 cores.

## Result

Schematic, commit b3192a0: the 16 runs of `make preamp-mismatch` (on that
commit make stopped after signoff sim, and the table was written by the
target's second command by hand).

| sample | trim code | tau_ns | residue_mv | gain |
|---|---|---|---|---|
| 1 | 12 | 4.45 | 0.866 | 8.05 |
| 2 | 17 | 4.80 | 2.364 | 8.67 |
| 3 | 15 | 4.80 | 2.556 | 8.48 |
| 4 | 14 | 5.04 | 0.193 | 8.97 |
| 5 | 15 | 4.95 | 0.841 | 9.09 |
| 6 | 17 | 4.51 | 0.715 | 8.04 |
| 7 | 12 | 4.12 | 4.242 | 7.17 |
| 8 | 18 | 5.25 | 3.435 | 9.68 |
| 9 | 12 | 4.68 | 2.845 | 8.07 |
| 10 | 14 | 4.49 | 2.483 | 7.89 |
| 11 | 22 | 4.15 | 4.130 | 6.62 |
| 12 | 15 | 4.30 | 0.543 | 7.76 |
| 13 | 16 | 4.49 | 0.256 | 7.87 |
| 14 | 15 | 5.07 | 0.558 | 9.11 |
| 15 | 14 | 4.72 | 0.347 | 8.34 |
| 16 | 15 | 6.36 | 2.358 | 12.47 |

The worst time constant is 6.36 ns (sample 16), and 4 of the 16 samples are
over 5 ns (4, 8, 14 and 16). The worst residue is 4.24 mV (sample 7), and 14
of the 16 are over 0.34 mV. Only samples 4 and 13 meet it, and sample 15
misses it by 7 uV. The gain spans 6.6 to 12.5 and the time constant 4.1 to
6.4 ns, much as in the earlier runs at code 16 (6.6 to 12.5 and 3.8 to
6.3 ns), but the residue at the trimmed codes reaches 4.2 mV against 2.9 mV
at code 16. At a = 0.73, 4.24 mV at the comparator is about 1.2 LSB at the
converter input, left in the decision after a full-scale step.

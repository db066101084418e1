# preamp_mismatch, attempt 1

The first attempt at the preamplifier's residue over the offset row's 16
mismatch samples at ss_cold, each at its own trimmed code. The starting
point is `make preamp-mismatch` on commit 9b9e347 (extracted comparator with
its fingers gathered, doc/preamp_mismatch.md): the residue spans 0.035 to
1.23 mV, 10 of 14 samples over 0.34 mV, worst sample 13 at code 11. This
attempt changes no design file. It is an analysis with hand runs of that
target's own decks (copied out of build/sim/preamp_mismatch, ngspice 45, the
kit's .spiceinit), one sample at a time.

## What the residue figure holds

Sample 13, in mV of preamplifier output (differential, outr - outl):

| point of the deck | output |
|---|---|
| settled at 1 mV input, no strobe for 1 us (2.49 us) | 24.62 |
| 23 ns after a +0.3 V step back to 1 mV, strobe just before it (1.524 us) | 19.75 |
| 23 ns after a -0.3 V step back to 1 mV (3.524 us) | 19.42 |
| 23 ns after a strobe with the input held at 1 mV, no step (added, 6.524 us) | 19.88 |

Both steps leave the output about 5 mV below its settled value, whatever
their sign, and a strobe with no step leaves the same. At its trimmed code
the preamplifier is not balanced: the trim also cancels the StrongARM's own
offset, so at 1 mV the preamplifier's output sits at 24.6 mV. The equaliser
shorts the outputs after every strobe, and 23 ns later they have rebuilt to
about 80% of that. The bench's residue (the output 23 ns after a step against
the settled output, over the gain) is therefore mostly that rebuild, which
every decision of a conversion and of the production trim sees alike, since
every cycle strobes and equalises at the same point of the clock. What a
decision carries from a full-scale step before it is the output against the
no-step strobe: 0.13 and 0.46 mV, 0.03 and 0.11 mV at the input.

## Over the samples

The same added strobe on every sample's deck (one run each, six at once):

| sample | gain | residue against the settled output (bench, mV) | against the no-step strobe (mV) |
|---|---|---|---|
| 1 | 4.31 | 0.185 | 0.073 |
| 2 | 4.72 | 0.540 | 0.128 |
| 3 | 4.20 | 0.738 | 0.236 |
| 4 | 4.08 | 0.378 | 0.306 |
| 5 | 4.12 | 0.569 | 0.246 |
| 6 | no crossing | (9.0 mV of output) | (1.67 mV of output) |
| 7 | 3.74 | 1.167 | 0.267 |
| 8 | 3.82 | 0.316 | 0.052 |
| 9 | 3.97 | 0.110 | 0.091 |
| 10 | 4.59 | 0.763 | 0.191 |
| 11 | 3.91 | 0.534 | 0.131 |
| 12 | 6.48 | 0.035 | 0.237 |
| 13 | 4.23 | 1.232 | 0.110 |
| 14 | 4.52 | 1.109 | 0.551 |
| 15 | 4.53 | 0.364 | 0.135 |
| 16 | no crossing | (2.65 mV of output) | (1.61 mV of output) |

Against the no-step strobe, 13 of the 14 samples with a gain are within
0.34 mV and sample 14 is not (0.55 mV). Samples 6 and 16, whose preamplifier
thresholds lay outside the bench's +-6 mV sweep then, leave 1.67 and 1.61 mV
of output. The target now sweeps +-32 mV and gives their gains as 3.98 and
4.28 (doc/preamp_mismatch.md), so they leave 0.42 and 0.38 mV at the input
and miss too: 13 of 16 within 0.34 mV. The bench's figure is not a bound on the other: sample 12
reads 0.035 mV against its settled output and 0.237 mV against the no-step
strobe, because there the rebuild and the step's memory cancel.

## The bleeder bias

After the strobe the bleeders' common gate pbias sits 1.6 mV above its
settled value on sample 13, so a 2 pF ideal capacitor from pbias to vddp was
tried in the copied netlist: pbias then stays within 0.35 mV, the bench's
residue falls from 1.23 to 0.95 mV and the residue against the no-step strobe
from 0.11 to 0.08 mV. The output common mode, which the strobe lifts from
0.574 to 0.717 V, is still 3.9 to 7.4 mV high 23 ns later in both runs. The
capacitor was not drawn and is not kept.

## Result

Not met and not changed: the make target's figures stand as recorded in
doc/preamp_mismatch.md. The record shows that the target measures the
equaliser's rebuild of each sample's trimmed output, which the production
trim and every decision share, together with the step's memory, and that
the memory alone misses on samples 14, 6 and 16 (0.55, 0.42, 0.38 mV).
doc/attempts/preamp_mismatch_1.patch adds the no-step strobe and prints the
memory figure beside the residue; it is not applied, because whether the
project's preamp_mismatch rows and the preamp bench's residue row should
measure against it is a change to what those rows hold, which needs its own
review and tests. The lower bleed share was not tried here; attempt 2 tries it.

# preamp_mismatch, attempt 2

Two trials on the bleeders, the two changes that the design review's S4 names,
each run as the whole 16-sample target at ss_cold (`signoff sim
benches/preamp_mismatch.toml preamp_mismatch --samples 16 -j 6` in a scratch
clone of commit 6b136c3 with the deck of doc/attempts/preamp_mismatch_1.patch,
so that each sample also prints the residue against a strobe with no step
before it, here called the memory). Each trial edited the bleeders' widths in
analog/comparator.spice and the same transistors in the gathered extraction,
whose diffusion and wiring stayed as drawn; the drawing was not redone, and
no other row was run. Neither is kept. The target's DC sweep was then +-6 mV,
so the table counts samples with no threshold inside it; it now sweeps
+-32 mV, which gives the design's samples 6 and 16 a figure as well
(doc/preamp_mismatch.md).

| | bleeders | gain | time constant (ns) | bench residue (mV) | memory (mV) | samples with no threshold in +-6 mV | trim codes |
|---|---|---|---|---|---|---|---|
| design, commit 9b9e347 (attempt 1) | 3.78u/1u, 7 fingers, diode 0.875u/1u | 3.74 to 6.48 | 4.22 to 5.57 (1 over 5) | 0.035 to 1.23 (10 of 14 over 0.34) | 0.05 to 0.55 (1 of 14 over 0.34) | 2 (codes 9, 26) | 9 to 26 |
| A: twice the area, same mirror ratio | 7.56u/1u, 14 fingers, diode 1.75u/1u | 5.19 to 11.54 | 5.32 to 9.42 (16 over 5) | 0.13 to 1.83 (12 of 15) | 0.08 to 1.00 (8 of 15) | 1 (code 11) | 11 to 20 |
| B: smaller bleed share | 3.4u/1u, 7 fingers, diode 0.875u/1u | 3.07 to 3.94 | 3.71 to 4.42 (none over 5) | 0.31 to 0.98 (10 of 11) | 0.08 to 0.32 (none over 0.34) | 5 (codes 7, 8, 10, 21, 30) | 7 to 30 |

Trial A shows how sensitive the loads are to the bleeders' share: doubling
the bleeders and their diode together, at the same width ratio, raised the
gain on every sample (median near 7 against 4.3) and slowed the time constant
past 5 ns on all 16. The diode's own width moves from 0.875 to 1.75 um, so a
narrow-width shift of its threshold is the likely cause of a few percent more
bleeder current, which the loads, at about a tenth of each side's current,
see as tens of percent less; this was not checked by an operating point.

Trial B takes about a tenth off the bleeders' width, so at the same pbias
they carry about a tenth less and the loads about twice as much (estimated
from the widths, not measured). Every sample then meets the time constant,
and the memory meets 0.34 mV on the 11 samples that gave a gain. The gain is
3.1 to 3.9, so the StrongARM's offset reaches the input about 30%
larger: the trim codes spread to 7 to 30, sample 16 ends one code from the
top, and five samples lie outside the bench's sweep. The bench's residue,
mostly the equaliser's rebuild (attempt 1), still misses on 10 of 11.

## Result

Not met and not kept. Trial B meets the time constant on all 16 samples and
the memory on all 11 that can be measured, but was run on no other row: with
about a quarter less gain, offset_d (1.93 mV already, missed), trim_range against
the spread of the untrimmed offsets, the 0.25 LSB latch decision at ss_cold
(12.8 ns of 15) and the noise estimate would all move the wrong way, and the
drawing would need redoing. The next attempt should start from trial B with
larger StrongARM input devices, so that the lower gain does not widen the
spread that the trim must cover, and run the offset, latch and noise benches
with it. doc/attempts/preamp_mismatch_2.patch holds trial B's change to the
schematic.

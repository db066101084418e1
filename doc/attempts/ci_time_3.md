# ci_time, attempt 3

Here we took out runs and time points that measured nothing new:

- The offset bench's trim tester takes one vote a bit instead of three, so
  the trim deck is 14 clocks instead of 24. The decks carry no noise, and
  samples 1 to 8 gave the same codes both ways (hand runs of the trim decks
  of CI run 84db1fc, schematic).
- The sampling deck runs at a 200 ps maximum step instead of 100 ps, with its
  settling times interpolated by benches/measure.py. The tracking time at tt
  is then within 0.2% of a 50 ps run.
- Every sampling row runs at VCM and VCM +- 25 mV, so the deck runs three
  times a corner instead of four (it ran at VCM twice).

CI run 278233f (`.ci/run` in a clean clone of commit 278233f, 8 cores, empty
HOME) took 2127 s in all, against 2849 s for CI run 84db1fc. The macro's spec
check took 1784 s and its planted fault 131 s, the comparator's sign-off
136 s. A layout trial on the same machine ran one simulation at a time beside
it for part of the run.

| bench | time a run | runs | budget a run | before (CI run 84db1fc) |
|---|---|---|---|---|
| offset | 77 to 121 s (mean 95 s) | 64 | 60 s | 115 to 166 s (mean 135 s) |
| converter | 932 s at each corner | 3 | 480 s | 1092 to 1125 s |
| transfer | 717 s (four parts at once) | 1 | 720 s | 852 s |
| power | 751 s | 1 | 360 s | 780 s |
| trim_macro | 268 s | 1 | 120 s | 323 s |
| wake | 253 to 262 s | 3 | 180 s | 284 to 315 s |
| sampling | 99 to 136 s | 9 | 120 s | 129 to 224 s (12 runs) |
| preamp | 79 to 118 s | 3 | 120 s | 100 to 109 s |

The runs sum to about 15,200 core-seconds (about 20,000 before), and the
transfer bench now meets its budget. The whole run is still 327 s over
30 minutes, and the converter, power, trim_macro, wake and offset runs are
over their budgets. Kept. What is left is the cost of the macro benches
themselves: each simulated microsecond of the whole macro takes about 70 s,
almost all of it in PSP103 evaluations (attempt 1), so a faster simulator or
fewer transistor-level conversions is what would close the gap.

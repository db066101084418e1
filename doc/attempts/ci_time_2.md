# ci_time, attempt 2

Here we cut what the benches simulate, run by run, on the second-cut
comparator and the third-cut sampler. The design notes (sign-off time) give
each step with its hand runs:

- The power bench became a command bench. The analog part runs with the
  logic co-simulated, and the standard-cell logic runs alone on the analog
  run's decisions for one conversion (about 190 s and 350 s on a loaded
  machine, against 1558 s for one run with the logic as transistors).
- The transfer bench converts its 32 levels in four parallel runs of eight.
- The offset bench measures the untrimmed thresholds in one of a sample's
  four runs, since they lie at the trim condition, and its trim tester takes
  three votes a bit instead of seven (32,552 Newton iterations instead of
  58,870 for sample 1).
- The production trim on the macro enters TEST in the first conversion, so
  the run is 4.8 us instead of 8.5 us.

CI run 84db1fc (`.ci/run` in a clean clone, 8 cores) then took 2849 s in all,
2462 s of it the macro's spec check:

| bench | time a run | runs | budget a run |
|---|---|---|---|
| offset | 115 to 166 s | 64 | 60 s |
| converter | 1092 to 1125 s | 3 | 480 s |
| transfer | 852 s (four parts at once) | 1 | 720 s |
| power | 780 s | 1 | 360 s |
| trim_macro | 323 s | 1 | 120 s |
| wake | 284 to 315 s | 3 | 180 s |
| sampling | 129 to 224 s | 12 | 120 s |

Summed over its runs and parts, the macro's check needs about 20,000
core-seconds, so at 8 runs at a time it cannot end much before 2500 s, and
every bench except the block benches is over its budget. Kept, but the aim
is still missed.

# ci_time, attempt 4

The first attempt at the 200 CPU minutes, after CI run 0b88c97 took 3050 s
and 330.8 CPU minutes with the macro on Magic's extraction of the drawn
comparator. Two changes, both in the design notes (sign-off time):

- **Fingers gathered.** Magic writes each of the drawing's 373 fingers as a
  transistor. scripts/merge_fingers.py (built by make extract) gathers the
  fingers of each schematic transistor into one, so the macro evaluates 201
  transistors a step instead of 373, and each transistor draws the kit's
  mismatch once, as in the schematic.
- **XSPICE's trtol.** The runs that co-simulate the logic through d_cosim
  (converter, wake, pd, trim_macro, transfer, power) set xtrtol=7, ngspice's
  analog default, where the code model had lowered trtol to 1 for the whole
  circuit. The offset decks keep their own trtol of 3. In CI run 21d0473
  each deck set it; it now stands once, in benches/macro.inc beside the
  logic that causes it.

Hand runs (`signoff sim ... -j 1` on this machine, otherwise idle unless
said):

| run | before | after |
|---|---|---|
| converter, tt | 821 s (trtol 1, fingers apart) | 429 s with xtrtol 7, 318 s with fingers gathered too |
| offset measurement deck, sample 1, 0 C, 1.08 V | 83.6 s | 43.7 s (fingers gathered) |
| offset bench, 64 runs | about 142 CPU minutes in CI run 0b88c97 | 61.7 CPU minutes, five at once |

Every converter variant gave twelve_codes 2 LSB at tt, with at most two of
the twelve codes one code apart from the trtol 1 run.

CI run 21d0473 (`.ci/run` in a clean clone of commit 21d0473 with an empty
HOME, 8 cores, the machine otherwise idle) then took 1504 s of wall time and
154.3 CPU minutes, with the same 20 of 29 macro rows met as in CI run
0b88c97. The macro's spec check took 1097 s and its planted fault 166 s. The
times a run below are read from the run folders' file times, so they include
waiting for a core:

| bench | time a run | runs | budget a run | CI run 0b88c97 |
|---|---|---|---|---|
| offset | 51 to 112 s (mean 64 s) | 64 | 60 s | mean 133 s |
| converter | 439 to 464 s | 3 | 480 s | about 1640 s |
| transfer | 359 s (four parts at once) | 1 | 720 s | 1055 s |
| power | 561 s | 1 | 360 s | 983 s |
| wake | 128 to 156 s | 3 | 180 s | about 690 s |
| trim_macro | 115 s | 1 | 120 s | |
| sampling | 77 to 83 s | 9 | 120 s | mean 126 s |
| preamp | 69 to 74 s | 3 | 120 s | about 150 s |

Kept. The run meets the one-hour limit, the 30-minute aim and the 200 CPU
minutes, so ci_time is off the pending list. The power bench is still over
its own 360 s budget and the offset bench's mean is 4 s over its 60 s; those
budgets are the architecture's plan for the whole run's time, which the run
now meets. On a 2-core machine the 154.3 CPU minutes would take about 80
minutes of wall time if the runs kept both cores busy, which was not tried.

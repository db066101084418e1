# ci_time, attempt 1

Here we tried to make every simulation cheaper with ngspice's own settings,
leaving the benches as they are. All runs are hand runs of decks that
`signoff` wrote for CI run 84db1fc (schematic), on this machine with other
runs beside them, so the times compare only within one line of the table.

| deck | change | time | effect on the figures |
|---|---|---|---|
| offset measurement, sample 1, 0 C, 1.08 V | none (gear, reltol 1e-4) | 69.8 s | |
| | trapezoidal method | 57.0 s | thresholds within 1 uV here, but with the earlier ramp measurement 20 of 64 CI runs stopped on decisions that chattered or never turned, mostly at 85 C |
| | reltol 1e-3 | 36.6 s | top and bottom thresholds 36 and 50 uV off, d 7 uV off; with the earlier ramps the zero window's decisions chattered |
| | trtol 20 | 68.6 s | none |
| | tighter abstol, vntol and chgtol | 115.3 s | thresholds 2 uV off |
| | Sparse 1.3 instead of KLU | 60.3 s | none; the matrix solve is 1% of the run |
| | PSP103 compiled here by OpenVAF from the kit's Verilog-A | 58.6 s | none; the library is the same size as the kit's |
| twelve-code converter, tt, first 3.75 us | none (gear, reltol 1e-3) | 164 s | |
| | trapezoidal method | 119 s | not judged; the power bench's logic read 14.3 uW against 8.9 uW with it |
| standard-cell logic of the power bench, tt | none (0.5 ns maximum step) | 387 s | control 10.21 uW |
| | 2 ns maximum step | 345 s | control 10.77 uW |

In the offset deck 63.5 s of the 68.9 s analysis is spent loading the
devices (74,209 Newton iterations over 16,412 accepted and 5,778 rejected
time points, about 4.5 us for each PSP103 evaluation). The factor and solve
take 2.5 s together. A wake run at tt showed the same split (132 s of 145 s,
see the design notes), and a larger maximum step or a looser trtol saved
nothing there.

None of the settings was kept. Only the trapezoidal method and a looser
reltol save a third or more, and both have made the offset search's
decisions unreliable in CI. Each ngspice run is held to one thread, so the
cost is set by the number of PSP103 evaluations.

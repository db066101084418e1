# flip_shift, attempt 3

The equaliser switch twice as wide (4u/0.13u, two fingers), so that it holds
the saturated outputs closer together through the swap, with the two delay
stages of attempt 2. Hand copies of the tree, `signoff sim
signoff/sar_adc.toml sampling --corner ss_cold` and the preamp and latch
benches.

| figure | limit | 2u equaliser | 4u equaliser |
|---|---|---|---|
| lasting shift, ss_cold, VCM, schematic (mV) | at most 0.3 in size | -0.688 | -0.525 |
| settle_ns, ss_cold, VCM, schematic | at most 8 | 12.86 | 12.90 |
| flip_shift, ss_cold, VCM - 25, VCM, VCM + 25 mV, extracted (mV) | at most 0.3 | 0.48, 0.40, 0.33 | 0.25, 0.17, 0.11 |
| settle_ns, ss_cold, VCM - 25 mV, extracted | at most 8 | 8.80 | 8.96 |
| preamp tau_ns, ss_cold, extracted | at most 5 | 4.50 | 4.58 (delay stages in the interchange rows) |

The 2u extracted column is the drawing that was kept (3ac0e68). The 4u
extracted sampling figures are from its drawing with the wider switch, the
delay stages in the bottom row and LATCH's jumpers spaced out as the input
nets' are. The wider switch met the row at ss_cold, but it lengthened the load row,
and the jumper search then put one of LATCH's two jumpers beside a vddp
jumper: LATCH coupled 1.34 fF to decl against 0.65 fF to decr, and the latch
bench found no rising decision for 0.25 LSB at ff_hot. With LATCH's jumpers
spaced out as the input nets' are, LATCH was balanced (0.49 and 0.44 fF) but
vddp then took 1.72 fF from decr against 0.42 fF from decl, and the decision
at tt and ff_hot went the wrong way. Not kept.

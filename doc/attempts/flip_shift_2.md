# flip_shift, attempt 2

Two slow stages (0.3u/1.5u) between FLIP and the crossbar's NOR gates, so
that the swap comes inside the equaliser pulse (f7d4ad5, placed with
the other logic in 9442839), and the four input jumpers kept 4.8 um from every
other jumper (4d65cda), because the dac_straight jumper beside DACP took
1.54 fF from DACP against 0.16 fF from DACN.

Same bench and figure as attempt 1, input common mode at VCM:

| design | tt | ss_cold | ff_hot |
|---|---|---|---|
| attempt 1, extracted | -2.67 | -2.91 | -1.78 |
| delay, schematic (hand copy of the tree) | -0.125 | -0.688 | -0.131 |
| delay, extracted (9442839) | 0.235 | 0.570 | 0.323 |
| delay and input jumpers, extracted (d2b269b) | 0.072 | 0.309 | 0.024 |

The limit is 0.3 mV. At ss_cold the equaliser leaves the outputs about
0.15 V apart while the hold pair keeps the whole tail current on one side, so
the gates still carry some gate-drain charge across the swap (waveform of a
hand copy of the deck that saved outl, outr, eq_b, dac_straight and
dac_cross). DACP still carries 0.52 fF to dac_straight against 0.16 fF on
DACN at d2b269b.

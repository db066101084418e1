# dac_settling, attempt 1

Three copies of the bleeder reference instead of one, with the bleeder diode
three times as wide (1.5u/2u), so that pbias carries 3 uA and the bleeders
mirror it 3.6 times instead of 10.8:

    xmbleedref1..3 pbias NBIAS VSSA VSSA sg13_lv_nmos w=2u l=2u ng=1
    xmbleeddiode pbias pbias vddp VDDA sg13_lv_pmos w=1.5u l=2u ng=1

Run: the sampling bench's ss_cold deck as `signoff sim` wrote it for commit
58e2403, stopped at 640 ns, with the change typed into its comparator
(schematic, hand run). The unchanged deck gives 22.66 ns there, the same as
the full bench.

| | before | attempt 1 |
|---|---|---|
| DAC settling to 0.1 LSB, ss_cold | 22.66 ns | 22.16 ns |
| pbias kick | +30 mV | +25 mV |
| largest plate error after 570 ns | 0.63 mV | 0.94 mV |

pbias returned with a time constant of about 10 ns instead of about 28 ns,
but the kick itself was hardly smaller, and the error at the plates peaked
earlier and higher (0.94 mV at 572 ns) and was still 0.46 mV at 583 ns. The
low-side output followed pbias back up by 17 mV and the tail node by 2 mV
from 572 to 620 ns,
and the on input device, near triode with 0.14 V across it, carried both to
its floating DAC plate through its gate capacitance. Dropped.

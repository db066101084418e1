# dac_settling, attempt 2

Each bleeder gate on pbias through its own 200 kohm (rhigh, 0.5u x 77u), so
that the kick from the high side's bleeder, which enters triode when its
output rises to vddp, stays on that side's own gate:

    xrbleedl pbias pbiasl VDDA rhigh w=0.5e-6 l=77e-6
    xrbleedr pbias pbiasr VDDA rhigh w=0.5e-6 l=77e-6

Runs: DAC settling from the sampling bench's ss_cold deck as in attempt 1;
the preamp and noise benches by `signoff sim signoff/sar_adc.toml preamp
--corner ss_cold` and `... noise --corner ss_cold` on commit 58e2403 with
the change in analog/comparator.spice (schematic, hand runs).

| ss_cold | before | attempt 2 | limit |
|---|---|---|---|
| DAC settling | 22.66 ns | 5.76 ns | at most 8 ns |
| preamp_residue | 0.83 mV | 29.6 mV | at most 0.47 mV |
| preamp_time_constant | 5.26 ns | 8.07 ns | at most 5 ns |
| comparator_noise | 297 uV | 335 uV | at most 300 uV |

The DAC plates settled, but the kicked gate now returns through 200 kohm
and its own gate capacitance, so after a full-scale step the two bleeders
carry different currents for tens of nanoseconds and the residue at the
strobe is 36 times larger. The two gates also carry the resistors' kT/C
apart instead of in common, about 150 uV at the input. Dropped.

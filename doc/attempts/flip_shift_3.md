# flip_shift, attempt 3

The equaliser switch twice as wide (4u/0.13u, two fingers), so that it holds
the saturated outputs closer together through the swap. Schematic, with the
two delay stages of attempt 2, hand copy of the tree, `signoff sim
signoff/sar_adc.toml sampling --corner ss_cold --at cm_offset=0 --schematic
-j 1`:

| figure | limit | 2u equaliser | 4u equaliser |
|---|---|---|---|
| lasting shift (mV) | at most 0.3 in size | -0.688 | -0.525 |
| settle_ns | at most 8 | 7.8 (extracted) | 12.9 |

The wider switch took a quarter off the shift and broke the DAC settling
budget, and it adds drain capacitance to the preamplifier outputs, whose time
constant has less than 0.6 ns of margin at ss_cold on the extraction. Not
kept.

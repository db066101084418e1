# Range crossings

Each block's shortest benches ran once at the crossings of the supply,
temperature and passive ranges, outside CI, by `make crossings` (the corners are
in benches/crossings.toml). The runs are schematic runs, and none of them
stopped. The sampler and CDAC runs were made on commit 9f6da18, which holds
this design's sampler and CDAC. The comparator runs were made on commit
c9ce703, the second-cut preamplifier that the design holds.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 0 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

## Sampler and CDAC (sampling bench)

| corner | tracking (ns) | DAC settling (ns) | attenuation a | hold/DAC gain | rail exchange | c (mV) | aperture (ns) |
|---|---|---|---|---|---|---|---|
| limit | at most 3 | at most 8 | at least 0.74 (budget) | 0.998 to 1.002 | 0.999 to 1.001 | at most 0.2 | |
| ss_cold_high | 2.50 | 6.67 | 0.820 | 1.0008 | 1.0000 | 0.042 | -2.44 |
| ff_hot_low | 2.47 | 7.00 | **0.718** | 1.0007 | 1.0000 | 0.039 | -2.43 |
| tt_wcs | 2.71 | 6.81 | 0.799 | 1.0004 | 1.0000 | 0.042 | -2.73 |
| tt_bcs | 2.31 | 6.40 | 0.764 | 1.0010 | 1.0000 | 0.047 | -2.31 |

The attenuation at ff_hot_low is under the 0.74 that the SNDR budget assumes,
as it is at ff_hot (0.695). It is the same open item (signoff/pending,
attenuation_ff_hot).

## Comparator (preamp and latch benches)

| corner | time constant (ns) | residue (mV) | hysteresis (mV) | gain | latch decision (ns) |
|---|---|---|---|---|---|
| limit | at most 5 | at most 0.47 | at most 0.5 | | at most 15 |
| ss_cold_high | **7.04** | 0.33 | 0.010 | 15.6 | 0.51 |
| ff_hot_low | 3.63 | 0.040 | 0.007 | 6.16 | 0.52 |
| tt_wcs | 4.59 | 0.063 | 0.008 | 9.30 | 0.54 |
| tt_bcs | 4.59 | 0.063 | 0.008 | 9.30 | 0.54 |

The preamplifier's time constant is 7.04 ns at ss_cold_high, over its 5 ns
budget and above the 5.26 ns it reaches at ss_cold (1.08 V), which is already
listed as missed. It goes with a gain of 15.6 against 9.7 at ss_cold, and the
residue stays inside its limit. The case is listed in signoff/pending
(crossing_preamp_time_constant) and is not mended yet. The comparator has no
resistor or MIM capacitor, so the wcs and bcs runs agree with tt. A
third-cut preamplifier, since reverted, gave 5.32 ns there.

## Input common mode

`make converter-cm` ran the twelve-code converter bench at tt with the input
common mode 25 mV above VCM, on commit c9ce703 (this design). The largest code
error is 2 LSB (limit 2, met with no margin), as it is at VCM. The target ends
with an error because the converter bench does not print model_diff_lsb yet,
which the model_agreement row needs (signoff/pending). An earlier run on
commit 3535546, with the reverted third-cut preamplifier, also gave 2 LSB.

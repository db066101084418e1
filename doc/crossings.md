# Range crossings

Each block's shortest benches ran once at the crossings of the supply,
temperature and passive ranges, outside CI, by `make crossings` (the corners are
in benches/crossings.toml). The runs are schematic runs on commit e6a1a86,
which holds the design of CI run 278233f (the retuned second-cut
preamplifier, and the CDAC input wells on VCM), and none of them stopped. The sampling bench loads the hold nodes and
the DAC top plates with the comparator itself. They were not run again on
the fourth cut, whose preamplifier is sized for its drawn wiring and whose
sequence gives FLIP a cycle of its own, so the figures below are the third
cut's. The residue limit was 0.47 mV then and is 0.34 mV now.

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
| ss_cold_high | 2.53 | **9.65** | **0.723** | 1.0015 | 1.0000 | 0.068 | -2.35 |
| ff_hot_low | 2.49 | **13.92** | **0.692** | 1.0006 | 1.0004 | 0.039 | -2.44 |
| tt_wcs | 2.72 | **9.61** | **0.731** | 1.0004 | 0.9999 | 0.049 | -2.61 |
| tt_bcs | 2.32 | **9.59** | **0.687** | 1.0010 | 0.9999 | 0.052 | -2.22 |

The DAC settling and the attenuation miss their budgets here as they do at
the three sign-off corners, for the same reasons (signoff/pending,
dac_settling and attenuation): the top plates follow the preamplifier's
recovery from saturation, and the comparator's input gates load the hold
nodes. Against the runs on commit 84db1fc, with the CDAC input wells on VDDA
and the settling read at the last time point, the tracking moved by at most
0.03 ns, c rose to at most 0.068 mV and the gain ratio at ss_cold_high to
1.0015, all inside their limits.

## Comparator (preamp and latch benches)

| corner | time constant (ns) | residue (mV) | hysteresis (mV) | gain | latch decision (ns) |
|---|---|---|---|---|---|
| limit | at most 5 | at most 0.47 | at most 0.5 | | at most 15 |
| ss_cold_high | **5.83** | 0.19 | 0.009 | 12.8 | 0.52 |
| ff_hot_low | 3.54 | 0.019 | 0.007 | 6.01 | 0.53 |
| tt_wcs | 4.27 | 0.016 | 0.008 | 8.57 | 0.55 |
| tt_bcs | 4.27 | 0.016 | 0.008 | 8.57 | 0.55 |

The preamplifier's time constant is 5.83 ns at ss_cold_high, over its 5 ns
budget, while it is 4.88 ns at ss_cold (1.08 V). It goes with a gain of 12.8
against 8.8 at ss_cold, and the residue stays inside its limit. The case is
listed in signoff/pending (crossing_preamp_time_constant) and is not mended
yet; before the retune it was 7.04 ns. The comparator has no resistor or MIM
capacitor, so the wcs and bcs runs agree with tt.

## Input common mode

`make converter-cm` ran the twelve-code converter bench at tt with the input
common mode 25 mV above VCM, on commit e6a1a86 (this design, schematic, hand
run). The largest code error is 2 LSB (limit 2, met with no margin), as it is
at VCM. The same run on commit 84db1fc, with the CDAC input wells on VDDA,
also gave 2 LSB. The target ends with an error because the converter bench does not
print model_diff_lsb yet, which the model_agreement row needs
(signoff/pending). Earlier runs on commits c9ce703 and 3535546, before the
retune and with the reverted third-cut preamplifier, also gave 2 LSB.

# Attenuation, attempt 1

The sampling capacitor and the CDAC unit grew from a 3.1 um to a 3.6 um
square (14.9 to 20.0 fF, Cs 1.91 to 2.56 pF a side at typical), and every
input switch grew with them by 1.35: the sampler input TGs to 108u/216u and
the CDAC input switches of every bit and the terminating unit alike. The hold
and reset switches were left as they were, so the hold nodes carried the
same parasitics against a larger Cs.

The figures below are from the sampling bench with the comparator and bias
as the load, schematic, commit 6123019, input common mode at VCM.

| corner | a | tracking (ns) | gain ratio | c (mV) | DAC settling (ns) |
|---|---|---|---|---|---|
| limit | 0.74 (budget) | at most 3 | 0.998 to 1.002 | at most 0.2 | at most 8 |
| tt | 0.771 | 3.33 | 1.0002 | 0.021 | 9.55 |
| ss_cold | 0.787 | 3.86 | 1.0001 | 0.022 | 20.3 |
| ff_hot | 0.741 | 3.01 | 1.0001 | 0.005 | 8.51 |

The attenuation reaches the budget at ff_hot, with no margin, but tracking
misses at every corner. Tracking grows almost in proportion to Cs, because
the 500 ohm source charges the sampler plates and the CDAC's common-mode
sampling together, twice Cs. At ss_cold (MIM 10% high) that alone is about
2.8 ns for this Cs, so no switch sizing brings the tracking back to 3 ns.
Dropped.

# Attenuation, attempt 2

A smaller step in Cs, with the switches that carry the tracking current made
much faster. The sampling capacitor and the CDAC unit went from a 3.1 um to
a 3.35 um square (Cs 1.91 to 2.22 pF a side at typical). The sampler input
TGs and the CDAC input switches were doubled (160u/320u in the sampler), and
the hold and reset pair switches grew by 1.5 to 36u/192u.

The figures below are from the sampling bench with the comparator and bias
as the load, schematic, commit 4a7c803, input common mode at VCM.

| corner | a | tracking (ns) | gain ratio | c (mV) | DAC settling (ns) |
|---|---|---|---|---|---|
| limit | 0.74 (budget) | at most 3 | 0.998 to 1.002 | at most 0.2 | at most 8 |
| tt | 0.733 | 3.19 | 1.0002 | 0.016 | 9.53 |
| ss_cold | 0.750 | 3.49 | 0.9999 | 0.015 | 21.5 |
| ff_hot | 0.701 | 2.95 | 0.9999 | 0.008 | 8.21 |

Tracking at ss_cold rose from 2.98 to 3.49 ns, about as much as Cs alone
would explain, so the wider switches bought nothing. Their junctions load the
input node and the plates by about what their lower resistance saves, and the
larger pair switches add capacitance to the hold nodes, which cost part of
the gain in a. The attenuation still misses at tt and ff_hot. Dropped.

# Attenuation, attempt 3

Here we lowered the load on the hold nodes instead of raising Cs. The
comparator's input gates and interchange are fixed, so the only large load
left on the sampler and CDAC side is the pair switch across the hold nodes
(and its twin across the top plates). Both pair switches were halved to
12u/64u. Cs, the input switches and the switches to VCM were not changed.

The figures below are from the sampling bench with the comparator and bias
as the load, schematic, commit 050c665, input common mode at VCM.

| corner | a | tracking (ns) | gain ratio | c (mV) | DAC settling (ns) |
|---|---|---|---|---|---|
| limit | 0.74 (budget) | at most 3 | 0.998 to 1.002 | at most 0.2 | at most 8 |
| tt | 0.722 | 2.53 | 1.0000 | 0.021 | 9.65 |
| ss_cold | 0.744 | 3.06 | 1.0000 | 0.032 | 22.4 |
| ff_hot | 0.688 | 2.29 | 1.0001 | 0.0002 | 8.42 |

Halving the pair switches raised a by 0.011 to 0.013 at every corner, which
puts about 60 fF of each hold node in the full-size pair switch. That is far
from the 0.05 to 0.06 still missing at tt and ff_hot, and tracking at
ss_cold went from 2.98 to 3.06 ns, over its limit. Dropped.

The three attempts together show that a = 0.74 at ff_hot needs Cs near
2.6 pF a side, and that the 500 ohm source alone then takes about 2.8 ns of
the 3 ns tracking budget at ss_cold. With the comparator's input devices at
96 um^2, the attenuation and the tracking budgets cannot both be met by the
sampler and CDAC.

# dac_settling, attempt 3

A diode-connected NMOS from each preamplifier output to the tail node, to
hold the high output below vddp so that its bleeder stays out of triode:

    xmclampl outl outl cs VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1
    xmclampr outr outr cs VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1

Run: the sampling bench's ss_cold deck as in attempt 1 (schematic, hand
run).

| | before | attempt 3 |
|---|---|---|
| DAC settling to 0.1 LSB, ss_cold | 22.66 ns | 21.96 ns |
| high output in saturation | 1.033 V | 0.969 V |
| pbias kick | +30 mV | +15 mV |
| tail node rise from 570 to 600 ns | 0.4 mV | 16.7 mV |

With its body at VSSA the clamp's threshold is near 0.66 V at ss_cold, so the
high output still came within 0.1 V of vddp and pbias was still kicked. The
clamp current also flows into the tail node, which rose by 16.7 mV from
570 to 600 ns, and the on input device carried that to its DAC plate (4.4 mV
in the same time).
Dropped.

After three attempts the settling of the DAC plates at ss_cold is held by
the preamplifier's recovery from saturation, not by the array: with the kick kept off the low side
(attempt 2) the plates settled 5.8 ns after the clock edge, 3.9 ns of which
is the C6 delay. What is left to try changes the
preamplifier itself: bleeders under a cascode so that the high output no
longer reaches their drains, or input devices under a cascode so that the
output and tail movement no longer reach the floating plates. Both need
headroom that 1.08 V leaves only just, and a new drawing of the comparator.

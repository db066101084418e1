# flip_shift, attempt 1

The break-before-make crossbar with its drivers beside its switches
(commits 867f559 to c1c39b5), with FLIP in cycle 5 of the controller and no
delay between FLIP and the crossbar. The straight pair's NMOS gate falls
0.5 ns after FLIP and the cross pair's rises 1.0 ns after it at tt.

The sampling bench runs a +0.3 V sample (plain) and a -0.3 V sample (FLIP
raised in cycle 5) in the controller's cycles, each after a d7 strobe at the
full residue. The figure is the flipped sample's top-plate difference minus
the plain sample's, each 124.5 ns after its sampling edge, just before C6
switches. Runs: `signoff sim signoff/sar_adc.toml sampling --corner C --at
cm_offset=0 -j 1` on the merged tree of the drawing (c1c39b5) and the new
sequence, extracted comparator, read from the plates that the bench prints.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lasting shift (mV) | at most 0.3 in size | -2.67 | -2.91 | -1.78 |
| plain sample before C6 (mV) | | 1.56 | 1.69 | 1.31 |
| flipped sample before FLIP (mV) | | -1.62 | -1.72 | -1.32 |

The saturated preamplifier outputs pull the top plates through the DAC
devices' gate-drain capacitance by about 1.5 mV. In the plain sample the
difference goes to 0.1 mV while the equaliser holds the outputs together and
comes back when it lets go, so that part is not lasting. In the flipped
sample the swap came before the outputs had closed, and the difference sat at
-2.8 mV through the equaliser pulse. The gates carried their gate-drain
charge to the other plates. The transfer bench at tt on this design read
-1 code on most flipped levels (1 LSB, at its limit).

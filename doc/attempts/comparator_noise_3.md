# comparator_noise, attempt 3

Attempt 1 with the bleeder diode at 1.5 um. Noise bench, schematic:
295.7 uV at tt, 278.7 uV at ss_cold, 370.1 uV at ff_hot (limit 300). Kept at
first, then reverted, because the 40 uA tail moved the offset bench's
large-residue thresholds by more than 7 mV at 1.08 V in 5 of 16 samples. The
design is back at the second cut: 328 uV at tt and 444 uV at ff_hot.

At tt the noise comes from the bleeders (32%), the four input devices (35%,
a quarter of it induced gate noise), the loads (18%) and the switches (6%).
Doubling the interchange switches changed nothing, and a drop resistor
feeding the loads reached 315 to 322 uV at ff_hot but pulled the ss_cold
outputs to 0.47 V and the latch decision there to 12 ns. 300 uV at ff_hot
needs about 25% more input transconductance, which the power row (75.9 uW at
tt against 80) does not leave, or another load scheme.

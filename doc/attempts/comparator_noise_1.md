# comparator_noise, attempt 1

Tail raised from 24 to 40 units (40 uA), loads at L = 0.6 um, bleeders
7.5u/1.5u, three bleeder references, eight equaliser delay stages, bleeder
diode 1.53 um. Noise bench, schematic: 299.2 uV at tt, 372.3 uV at ff_hot
(limit 300). Kept as the base of attempt 3.

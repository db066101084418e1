# comparator_noise, attempt 2

Tail of 42 units with a single bleeder reference, to stay inside the power
row. Hand run of the noise and step-response decks, schematic, at an ss_cold
time constant of 4.66 ns: 305 uV at tt, 381 uV at ff_hot (limit 300).
Reverted.

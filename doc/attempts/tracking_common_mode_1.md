# Tracking with the input common mode off VCM, attempt 1

At ss_cold the sampler's tracking was 2.98 ns with the input common mode at
VCM but 3.09 ns 25 mV below it. All of the difference is at the middle level,
where the 0.6 V step becomes 0.575 V. The low and high levels stay at 2.66 to
2.69 and 2.77 ns. Near mid-rail at 1.08 V the NMOS of every input switch is
almost off (5 to 12 kohm), so the PMOS carries the current. The sampler's
input PMOS has its well on the input, but the CDAC input PMOS had its well on
VDDA, 0.48 V above its source, and the body effect made it weak and very
sensitive to the input level. Hand DC runs at ss_cold gave these
resistances:

| switch | at 0.6 V (ohm) | at 0.575 V (ohm) |
|---|---|---|
| sampler input TG (80u/160u, well on the input) | 111 | 141 |
| CDAC bit 6 input switch (32u/96u, well on VDDA) | 457 | 697 |
| CDAC bit 6 input switch, well on VCM | 188 | 253 |

Tracking-only hand runs of the sampling deck at ss_cold and VCM - 25 mV show
which switch sets the middle level. A sampler input PMOS 1.5 times wider left
it at 3.09 ns, and so did a CDAC input PMOS 1.5 times wider (which also slowed
the low and high levels to 2.71 and 2.85 ns, because the junctions load the
input node). With the CDAC input PMOS wells on VCM it was 2.95 ns.

The change moves the wells of the CDAC input PMOS devices, in every bit slice
and in the terminating unit, from VDDA to VCM, as the VCM switch wells already
are. The widths are unchanged. A well on the input is not possible, because
the plate can sit on the far reference while the input is at the other end
of the range. On VCM a junction forward-biases by at most about 0.33 V, while
an input or a plate is near the top of the range. That is 18 nA for bit 6 at
ff_hot with the switch on and the input at 0.925 V, and 5.8 nA with the plate
on RH and the switch off (0.8 nA with the well on VDDA), from hand DC runs.
It costs a little input or reference current and no held charge.

The figures are from the sampling bench with the comparator and bias as the
load, schematic, `signoff sim signoff/sar_adc.toml sampling --corner CORNER
--at cm_offset=OFFSET`, before on commit 599b2eb and after on commit 8c6a704.
Each cell gives before / after.

| corner | cm offset (V) | tracking (ns) | c (mV) | gain ratio | flip gain ratio | a | DAC settling (ns) |
|---|---|---|---|---|---|---|---|
| limit | | at most 3 | at most 0.2 | 0.998 to 1.002 | 0.999 to 1.001 | 0.74 (budget) | at most 8 |
| tt | -0.025 | 2.50 / 2.50 | 0.020 / 0.046 | 1.0002 / 1.0006 | 1.0000 / 1.0000 | 0.7095 / 0.7098 | 9.780 / 9.781 |
| tt | 0 | 2.50 / 2.50 | 0.024 / 0.050 | 1.0003 / 1.0006 | 0.9999 / 0.9999 | 0.7107 / 0.7109 | 9.556 / 9.556 |
| tt | +0.025 | 2.50 / 2.50 | 0.029 / 0.054 | 1.0004 / 1.0006 | 0.9999 / 0.9999 | 0.7118 / 0.7120 | 9.477 / 9.478 |
| ss_cold | -0.025 | 3.09 / 2.95 | 0.042 / 0.018 | 0.9999 / 0.9999 | 1.0005 / 1.0005 | 0.7242 / 0.7242 | 22.396 / 22.397 |
| ss_cold | 0 | 2.98 / 2.90 | 0.033 / 0.018 | 0.9999 / 0.9999 | 1.0003 / 1.0003 | 0.7301 / 0.7301 | 22.359 / 22.353 |
| ss_cold | +0.025 | 2.90 / 2.85 | 0.027 / 0.018 | 0.9997 / 0.9997 | 1.0001 / 1.0001 | 0.7349 / 0.7349 | 19.644 / 19.648 |
| ff_hot | -0.025 | 2.29 / 2.29 | 0.006 / 0.011 | 0.9999 / 1.0004 | 0.9999 / 0.9999 | 0.6760 / 0.6763 | 8.144 / 8.162 |
| ff_hot | 0 | 2.26 / 2.29 | 0.004 / 0.014 | 1.0002 / 1.0006 | 0.9999 / 0.9999 | 0.6770 / 0.6772 | 8.117 / 8.124 |
| ff_hot | +0.025 | 2.26 / 2.29 | 0.001 / 0.018 | 1.0005 / 1.0007 | 0.9998 / 0.9998 | 0.6780 / 0.6782 | 8.093 / 8.044 |

Tracking at ss_cold now meets 3 ns at all three offsets, with 0.05 ns to
spare below VCM. The bench reads tracking in steps of 0.027 ns (its 100 ps
maximum time step over 3.75), so the ff_hot change is one step. The attenuation is
the same or slightly higher everywhere. The DAC settling is at most 17 ps
later (ff_hot, VCM - 25 mV), less than the bench's 100 ps maximum time step. The
common-mode match and the gain ratio move a little but stay well inside
their limits.

The power-down current is 0.470 uA at ff_hot against 0.477 uA before (pd
bench, schematic, `signoff sim signoff/sar_adc.toml pd --corner ff_hot`).
The twelve-code converter bench at tt reads code_error_lsb = 2 (limit 2) on
commit 8c6a704, with the same twelve codes as on 599b2eb (`signoff sim
signoff/sar_adc.toml converter --corner tt`, schematic). The worst code is
the sample at -0.145 V, which reads 95 against 97.

Kept.

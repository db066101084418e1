#!/usr/bin/env python3
"""Types out benches/transfer_levels.inc, the DC staircase of the transfer bench."""

LSB = 0.0046875

# levels in LSB from mid-scale; the ideal code is floor(x + 128)
LEVELS = [
    0.3, -0.3,                     # both sides of the flip transition
    -63.7, 63.7, -64.3, 64.3,      # both sides of 63/64 and 191/192
    -127.5, 127.5, -126.5, 126.5,  # codes 0 to 2 and 253 to 255
    -125.5, 125.5,
    -132.0, 132.0,                 # over range, 0.62 V
    -21.33, 21.5,                  # -0.1 V reads 106
    -112.5, 112.5, -96.5, 96.5, -85.5, 85.5, -50.5, 50.5,
    -40.5, 40.5, -31.5, 31.5, -10.5, 10.5, -2.5, 2.5,
]


def main():
    assert len(LEVELS) == 32
    print("* DC staircase of the transfer bench, typed out by benches/gen_transfer.py")
    print("* Half the differential level, held from tfirst + (n - 0.5) us and sampled")
    print("* at tfirst + n us. Conversion 0 samples mid-scale while the macro wakes.")
    print("vhalf half 0 pwl(0 0")
    previous = "0"
    for n, level in enumerate(LEVELS, start=1):
        held = f"{level * LSB * 0.5:.7f}"
        start = f"tfirst + {n - 0.5:.1f}e-6"
        print(f"+ {{{start}}} {previous} {{{start} + 1e-9}} {held}")
        previous = held
    print("+ )")
    print(f".param levels={len(LEVELS)}")


if __name__ == "__main__":
    main()

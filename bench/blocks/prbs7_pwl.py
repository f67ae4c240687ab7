#!/usr/bin/env python3
"""Print PRBS7 source voltages as SPICE PWL continuation lines.

Usage: prbs7_pwl.py LEVEL BITS, with a negative LEVEL for the n side.
"""
import sys

ui = 125e-12
edge = 25e-12 / 0.6
level = float(sys.argv[1]) if len(sys.argv) > 1 else 0.4
bits = int(sys.argv[2]) if len(sys.argv) > 2 else 127
start = 1e-9

# run the x^7 + x^6 + 1 register from the all-ones seed
state = 0x7F
seq = []
for _ in range(bits):
    new = ((state >> 6) ^ (state >> 5)) & 1
    state = ((state << 1) | new) & 0x7F
    seq.append(new)

# print corner points, starting at zero differential
points = [(0.0, 0.0), (start, 0.0)]
prev = 0.0
for k, bit in enumerate(seq):
    value = level if bit else -level
    t = start + k * ui
    if value != prev:
        points.append((t, prev))
        points.append((t + edge, value))
    prev = value
print(f"* PRBS7, {bits} bits at {level} V from {start*1e9:g} ns", file=sys.stderr)
for t, v in points:
    print(f"+ {t*1e12:.1f}p {v:g}")

#!/usr/bin/env python3
"""Write SNM cases with the narrowest gap off the diagonal."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
STEP = 0.001


def ramp(x, x0, y0, x1, y1):
    if x <= x0:
        return y0
    if x >= x1:
        return y1
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def write(name, title, response):
    lines = [f"* {title}, 1 V supply", "* written by tests/cases/snm/neck_cases.py"]
    for index in range(1001):
        x = index * STEP
        lines.append(f"{x:.4f} {response(x):.6f}")
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}")


# shallow inverter, 1 V at 0.3 V in to 0 V at 0.7 V in
write("shallow_a.txt", "inverter falling from 0.3 to 0.7 V", lambda x: ramp(x, 0.3, 1.0, 0.7, 0.0))

# written side, high level pulled to 0.1 V, switching from 0.6 to 0.7 V
write("pulled_b.txt", "write side at 0.1 V, falling from 0.6 to 0.7 V", lambda x: ramp(x, 0.6, 0.1, 0.7, 0.0))

# written side parallel to the shallow inverter from 0.25 to 0.75 V in, so the gap stays flat there and never narrows
write("parallel_b.txt", "write side parallel to the shallow inverter from 0.25 to 0.75 V",
      lambda x: ramp(x, 0.0, 0.25, 0.25, 0.2) if x < 0.25 else ramp(x, 0.25, 0.2, 0.75, 0.0))

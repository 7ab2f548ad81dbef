#!/usr/bin/env python3
"""Static noise margin from butterfly curves.

Each input file holds one voltage transfer curve of the cell, either as two
columns (the forced node, then the other storage node, as ngspice's wrdata
writes one vector of a DC sweep) or as four columns (wrdata of the forced and
the other node from a slow transient ramp, each after its time column). The
forced voltage must rise strictly from row to row. Lines that start with '*' or '#' are comments.
Curve A is plotted as y = f(x) and curve B is mirrored about y = x, so the
two files can be given in either order.

The plane is rotated by 45 degrees (u = (x - y)/sqrt 2, v = (x + y)/sqrt 2).
For decreasing transfer curves a square between them has its diagonal along
v, so its side is the vertical gap between the two rotated curves at its u,
divided by sqrt 2. The gap is signed: positive inside the upper-left lobe,
negative inside the lower-right one.

Bistable cell: the two lobes are split at the crossing nearest the diagonal
(the metastable point), and each lobe's figure is its largest square.

Monostable cell: the curves meet once, at the state that is left. From
there the gap widens to the largest square of the lobe that is left, then
narrows again where the other lobe was and widens beyond it. The lost
lobe's figure is minus the side of the smallest square that fits between
the curves at that narrowest point, which may lie on either side of the
diagonal. The curves would meet there first under a noise source, so it is
the conventional write SNM of a written cell. Where the gap never narrows,
the narrowest point is taken where it widens least, the limit of a neck
that has just flattened out.

hold, read: the smaller of the two lobe figures, so a monostable cell gives
a negative figure.

write: minus the smaller lobe figure. A written cell gives the side of the
smallest square between the curves; a cell that is still bistable gives
minus the largest square of its weaker lobe.
"""

import argparse
import math
import sys

import numpy as np

MIN_POINTS = 10
GRID_POINTS = 4001
# smallest dip in the gap taken as the end of a lobe, above the curves' noise
NARROWING_V = 0.5e-3
# span of grid points over which a widening gap's slope is taken
SLOPE_POINTS = 20


class CurveError(ValueError):
    pass


def read_curve(path):
    """Return (forced, response) arrays from a two-column text file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})")

    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text[0] in "*#":
            continue
        fields = text.split()
        if len(fields) == 4:
            fields = fields[1::2]
        if len(fields) != 2:
            raise CurveError(f"{path}:{number}: expected two or four columns, got {text!r}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {text!r}")

    if len(rows) < MIN_POINTS:
        raise CurveError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: forced voltage (first column) does not rise strictly")
    return data[:, 0], data[:, 1]


def rotate(x, y):
    return (x - y) / math.sqrt(2.0), (x + y) / math.sqrt(2.0)


def signed_gap(curve_a, curve_b):
    """Return the u grid and vA - vB for curve A (y = f(x)) and mirrored curve B."""
    ua, va = rotate(curve_a[0], curve_a[1])
    ub, vb = rotate(curve_b[1], curve_b[0])
    order = np.argsort(ub)
    ub, vb = ub[order], vb[order]
    for name, u in (("A", ua), ("B", ub)):
        if np.any(np.diff(u) <= 0):
            raise CurveError(f"curve {name} is not a decreasing transfer curve")

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise CurveError("the two curves do not overlap")
    grid = np.linspace(low, high, GRID_POINTS)
    return grid, np.interp(grid, ua, va) - np.interp(grid, ub, vb)


def lobe_squares(curve_a, curve_b):
    """Return the signed squares of the upper-left and lower-right lobes."""
    grid, gap = signed_gap(curve_a, curve_b)

    # split at the + to - crossing nearest the diagonal
    falling = np.nonzero((gap[:-1] > 0) & (gap[1:] <= 0))[0]
    if falling.size:
        index = falling[np.argmin(np.abs(grid[falling]))]
        split = grid[index] - gap[index] * (grid[index + 1] - grid[index]) / (gap[index + 1] - gap[index])
        left = grid <= split
        right = grid >= split
        if not left.any() or not right.any():
            raise CurveError("the curves cover only one side of the diagonal")
        return gap[left].max() / math.sqrt(2.0), (-gap[right]).max() / math.sqrt(2.0)

    # monostable: walk away from the state that is left
    middle = int(np.searchsorted(grid, 0.0))
    if np.interp(0.0, grid, gap) > 0:
        lobe, neck = lost_lobe(gap, middle)
        return lobe / math.sqrt(2.0), -neck / math.sqrt(2.0)
    lobe, neck = lost_lobe(-gap[::-1], gap.size - middle)
    return -neck / math.sqrt(2.0), lobe / math.sqrt(2.0)


def lost_lobe(height, middle):
    """Return the largest and the narrowest gap beyond the stable point ahead of index middle."""
    meeting = np.nonzero(height[:middle] <= 0)[0]
    height = height[meeting.max() + 1:] if meeting.size else height
    if height.size < 3:
        raise CurveError("the curves meet over the whole sweep")

    # the lobe that is left ends where the gap first narrows
    running = np.maximum.accumulate(height)
    narrowing = np.nonzero(height < running - NARROWING_V)[0]
    if narrowing.size:
        peak = int(np.argmax(height[:narrowing[0]]))
        return height[peak], height[peak:].min()

    # a gap that only widens is narrowest where it widens least
    if height.size <= 2 * SLOPE_POINTS:
        raise CurveError("too few points beyond the stable point to find the narrowest gap")
    slope = height[SLOPE_POINTS:] - height[:-SLOPE_POINTS]
    flattest = int(np.argmin(slope)) + SLOPE_POINTS // 2
    return height[flattest], height[flattest]


def snm(curve_a, curve_b, mode="hold"):
    """Return the static noise margin in volts."""
    upper_left, lower_right = lobe_squares(curve_a, curve_b)
    weaker = min(upper_left, lower_right)
    if mode == "write":
        return -weaker
    return weaker


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static noise margin from two butterfly curves.")
    parser.add_argument("curve_a", help="first curve: forced node, other node")
    parser.add_argument("curve_b", help="second curve, the other node forced")
    parser.add_argument("--mode", choices=("hold", "read", "write"), default="hold")
    parser.add_argument("--name", default="snm_mv", help="figure name to print")
    args = parser.parse_args(argv)

    try:
        value = snm(read_curve(args.curve_a), read_curve(args.curve_b), args.mode)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

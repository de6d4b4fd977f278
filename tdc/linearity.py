# Ramp linearity

import os
import sys

import numpy as np

from tdc import measure

LOW = 0.1
HIGH = 0.9
POINTS = 2001
MIN_AFTER_SWAP = 4


class Ramp:
    """One fitted ramp of one capacitor: its time grid, deviation (V) and slope (V/s). start is
    the time at which the ramp passes the low end of the window."""

    def __init__(self, capacitor, grid, residual, slope):
        self.capacitor = capacitor
        self.start = float(grid[0])
        self.grid = grid
        self.residual = residual
        self.error = float(np.max(np.abs(residual)))
        self.slope = slope


def read_wrdata(path):
    """Return the time, capacitor A, capacitor B and threshold columns of an ngspice wrdata file."""
    try:
        time, (capa, capb, threshold) = measure.read_wrdata(path, 3, rows=3)
    except measure.MeasureError as error:
        raise SystemExit(f"linearity: {error}")
    return time, capa, capb, threshold


def ramp_fit(time, ramp, threshold, low=LOW, high=HIGH):
    """Time grid, deviation (V) from the least-squares line and slope (V/s) over low..high of
    vss to the threshold, on the first rising pass through that range, resampled evenly in time."""
    level = float(np.median(threshold))
    if not level > 0:
        raise ValueError("threshold is not positive")
    start_level, stop_level = low * level, high * level
    above_start = np.nonzero(ramp >= start_level)[0]
    if above_start.size == 0:
        raise ValueError(f"ramp never reaches {start_level:.4g} V")
    first = above_start[0]
    above_stop = np.nonzero(ramp[first:] >= stop_level)[0]
    if above_stop.size == 0:
        raise ValueError(f"ramp never reaches {stop_level:.4g} V")
    last = first + above_stop[0]
    if first == 0:
        raise ValueError("ramp starts above the low end of the window")
    t_start = np.interp(start_level, ramp[first - 1:first + 1], time[first - 1:first + 1])
    t_stop = np.interp(stop_level, ramp[last - 1:last + 1], time[last - 1:last + 1])
    grid = np.linspace(t_start, t_stop, POINTS)
    values = np.interp(grid, time, ramp)
    slope, offset = np.polyfit(grid, values, 1)
    if slope <= 0:
        raise ValueError("ramp does not rise")
    return grid, values - (slope * grid + offset), float(slope)


def linearity_error(time, ramp, threshold, low=LOW, high=HIGH):
    """Worst deviation (V) from the least-squares line, and the slope (V/s)."""
    _, residual, slope = ramp_fit(time, ramp, threshold, low, high)
    return float(np.max(np.abs(residual))), slope


def rises(value, threshold, low=LOW, high=HIGH):
    """Index slices of every full rise of value from under low to high of vss to the median
    threshold, each from the last sample under low to the first sample over high."""
    level = float(np.median(threshold))
    if not level > 0:
        raise ValueError("threshold is not positive")
    start_level, stop_level = low * level, high * level
    under = value < start_level
    over = value >= stop_level
    found = []
    for first in np.nonzero(under[:-1] & ~under[1:])[0] + 1:
        if found and first < found[-1].stop:
            continue
        later_over = np.nonzero(over[first:])[0]
        later_under = np.nonzero(under[first:])[0]
        if later_over.size == 0:
            break
        if later_under.size and later_under[0] < later_over[0]:
            continue
        found.append(slice(first - 1, first + later_over[0] + 1))
    return found


def ramps(time, capa, capb, threshold, low=LOW, high=HIGH):
    """Every full ramp of both capacitors, fitted against the median threshold of the whole
    record, in order of its start."""
    level = np.full_like(time, float(np.median(threshold)))
    found = []
    for name, value in (("a", capa), ("b", capb)):
        for part in rises(value, threshold, low, high):
            grid, residual, slope = ramp_fit(time[part], value[part], level[part], low, high)
            found.append(Ramp(name, grid, residual, slope))
    found.sort(key=lambda ramp: ramp.start)
    return found


def split(found, minimum=MIN_AFTER_SWAP):
    """The first ramp after reset, which must be capacitor A's, and the ramps after a swap."""
    if not found:
        raise ValueError("no capacitor ramps from vss to the threshold")
    first, after = found[0], found[1:]
    if first.capacitor != "a":
        raise ValueError(f"the first ramp is capacitor {first.capacitor.upper()}'s, not A's")
    if len(after) < minimum:
        raise ValueError(f"{len(after)} ramps after a swap, fewer than {minimum}")
    if {ramp.capacitor for ramp in after} != {"a", "b"}:
        raise ValueError("the ramps after a swap do not include both capacitors")
    return first, after


def worst(after):
    """The ramp after a swap with the largest deviation."""
    if not after:
        raise ValueError("there are no ramps to compare")
    return max(after, key=lambda ramp: ramp.error)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.txt")
    print(f"linearity: reading {path}", file=sys.stderr)
    time, capa, capb, threshold = read_wrdata(path)
    try:
        first, after = split(ramps(time, capa, capb, threshold))
    except ValueError as problem:
        raise SystemExit(f"linearity: {path}: {problem}")
    for ramp in [first] + after:
        print(f"linearity: capacitor {ramp.capacitor.upper()} past 10% at {ramp.start * 1e9:.2f} ns, "
              f"{ramp.error * 1e3:.3f} mV, {ramp.slope * 1e-6:.2f} mV/ns", file=sys.stderr)
    bad = worst(after)
    print(f"lin_err_mv = {bad.error * 1e3:.4f}")
    print(f"lin_first_mv = {first.error * 1e3:.4f}")
    print(f"worst_ramp_ns = {bad.start * 1e9:.3f}")
    print(f"ramps_after_swap = {len(after)}")
    print(f"ramp_slope_mv_ns = {float(np.median([ramp.slope for ramp in after])) * 1e-6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# Ramp linearity

import os
import sys

import numpy as np

from tdc import measure

LOW = 0.1
HIGH = 0.9
POINTS = 2001


def read_wrdata(path):
    """Return the time, ramp and threshold columns of an ngspice wrdata file."""
    try:
        time, (ramp, threshold) = measure.read_wrdata(path, 2, rows=3)
    except measure.MeasureError as error:
        raise SystemExit(f"linearity: {error}")
    return time, ramp, threshold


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


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.txt")
    print(f"linearity: reading {path}", file=sys.stderr)
    time, ramp, threshold = read_wrdata(path)
    try:
        error, slope = linearity_error(time, ramp, threshold)
    except ValueError as problem:
        raise SystemExit(f"linearity: {path}: {problem}")
    print(f"lin_err_mv = {error * 1e3:.4f}")
    print(f"ramp_slope_mv_ns = {slope * 1e-6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

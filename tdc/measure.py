# Conversion measurements
import numpy as np

FULL_SCALE_NS = 150.0
WINDOW = 32
BOXCAR = 16


class MeasureError(Exception):
    pass


def read_wrdata(path, count, rows=2):
    """Return time and `count` value columns from an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if lines and not _is_number(lines[0][0]):
        lines = lines[1:]
    shape = f"{path} needs at least {rows} rows of {2 * count} columns (time and value pairs)"
    if any(len(line) != 2 * count for line in lines):
        raise MeasureError(shape)
    try:
        table = np.array(lines, dtype=float).reshape(len(lines), 2 * count)
    except ValueError:
        raise MeasureError(f"cannot read {path}: a value is not a number") from None
    if len(lines) < rows:
        raise MeasureError(shape)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = table[:, 0]

    # Allow rounding in the last place, as where a hand-made table repeats a time.
    if np.any(np.diff(time) < -1e-12 * (time[-1] - time[0])):
        raise MeasureError(f"{path} has time running backwards")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def edges(time, value, vdd, rising=True):
    """Times at which value crosses vdd/2, each confirmed by reaching 30% and 70% of vdd."""
    low, mid, high = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    signal = value if rising else vdd - value
    found = []
    armed = signal[0] < low
    start = 0
    for index in np.flatnonzero((signal < low) | (signal > high)):
        if signal[index] < low:
            armed = True
            start = index
        elif armed:
            armed = False
            found.append(_crossing(time, signal, mid, start, index))
    return np.array(found)


def _crossing(time, signal, level, start, stop):
    segment = signal[start:stop + 1]
    above = np.flatnonzero(segment >= level)[0] + start
    before = above - 1
    fraction = (level - signal[before]) / (signal[above] - signal[before])
    return time[before] + fraction * (time[above] - time[before])


def read_vcd(path):
    """Value changes of scalar nets in a VCD file: name -> (times in s, values)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    names = {}
    scale = None
    changes = {}
    time = 0.0
    words = iter(text.split())
    for word in words:
        if word == "$timescale":
            unit = next(words)
            if unit.isdigit():
                unit += next(words)
            scale = _timescale(unit)
        elif word == "$var":
            fields = []
            for field in words:
                if field == "$end":
                    break
                fields.append(field)
            if len(fields) < 4 or fields[1] != "1":
                raise MeasureError(f"{path}: only scalar nets are read, got {fields}")
            names[fields[2]] = fields[3]
            changes[fields[3]] = ([], [])
        elif word.startswith("#"):
            if scale is None:
                raise MeasureError(f"{path} has no timescale")
            time = int(word[1:]) * scale
        elif word[0] in "01xXzZ" and word[1:] in names:
            times, values = changes[names[word[1:]]]
            times.append(time)
            values.append(word[0].lower())
    if not names:
        raise MeasureError(f"{path} names no nets")
    return changes


def _timescale(unit):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    digits = "".join(char for char in unit if char.isdigit())
    suffix = unit[len(digits):]
    if not digits or suffix not in units:
        raise MeasureError(f"unknown VCD timescale {unit}")
    return int(digits) * units[suffix]


def bus_at(changes, bits, times, signed=False):
    """Integer value of a bus (bits named most significant first) at each time."""
    values = []
    for moment in times:
        word = 0
        for name in bits:
            if name not in changes:
                raise MeasureError(f"net {name} is missing from the VCD")
            change_times, change_values = changes[name]
            index = np.searchsorted(change_times, moment, side="right") - 1
            if index < 0 or change_values[index] not in "01":
                raise MeasureError(f"net {name} is unknown at {moment * 1e9:.3f} ns")
            word = 2 * word + int(change_values[index])
        if signed and word >= 1 << (len(bits) - 1):
            word -= 1 << len(bits)
        values.append(word)
    return np.array(values, dtype=int)


def conversion_window(d_by_pulse, count=WINDOW):
    """Values of D that depend only on pulses at the width.

    d_by_pulse[n] is D for pulse n, where pulse 0 is the calibration pulse.
    D[n] uses Y1[n-1], Y2[n] and Y2[n-1], so D[0] and D[1] see the
    calibration pulse and the window starts at D[2].
    """
    if len(d_by_pulse) < count + 2:
        raise MeasureError(f"need {count + 2} values of D, got {len(d_by_pulse)}")
    return np.asarray(d_by_pulse[2:count + 2], dtype=float)


def triangle_weights(count=WINDOW, boxcar=BOXCAR):
    """Weights of the triangular mean over `count` values, summing to 1.

    The 31-tap triangle (two 16-sample boxcars convolved) fits the 32 values
    in two positions. The weights are the mean of the triangle placed at
    each of them.
    """
    triangle = np.convolve(np.ones(boxcar), np.ones(boxcar))
    positions = count - len(triangle) + 1
    if positions < 1:
        raise MeasureError(f"{count} values are fewer than the {len(triangle)}-tap triangle")
    weights = np.zeros(count)
    for shift in range(positions):
        weights[shift:shift + len(triangle)] += triangle
    return weights / weights.sum()


def triangle_mean(values):
    values = np.asarray(values, dtype=float)
    return float(np.dot(triangle_weights(len(values)), values))


def calibration_period(ck_rises, start, stop):
    """Mean spacing of the ck rising edges between start and stop."""
    inside = ck_rises[(ck_rises >= start) & (ck_rises <= stop)]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} ck rising edges in the calibration pulse, need 2")
    return float((inside[-1] - inside[0]) / (len(inside) - 1))


def pulse_in(rises, falls, start, stop):
    """The first pulse that rises in [start, stop): its rise and fall, or None."""
    rise = rises[(rises >= start) & (rises < stop)]
    if len(rise) == 0:
        return None
    fall = falls[falls > rise[0]]
    if len(fall) == 0:
        raise MeasureError(f"pulse rising at {rise[0] * 1e9:.3f} ns never falls")
    return float(rise[0]), float(fall[0])


def flips(time, value, vdd):
    """Times of every edge of a latch output, rising and falling, in order."""
    return np.sort(np.concatenate((edges(time, value, vdd), edges(time, value, vdd, rising=False))))


def first_flip_times(tin_pulses, ck_flips):
    """Time from each tin rise to the first ck flip inside that pulse (the width if none)."""
    result = []
    for pulse in tin_pulses:
        if pulse is None:
            result.append(0.0)
            continue
        rise, fall = pulse
        inside = ck_flips[(ck_flips >= rise) & (ck_flips < fall)]
        result.append(float((inside[0] if len(inside) else fall) - rise))
    return np.array(result)


def code_step(period):
    """Time of one code, half the oscillator period, since every flip is counted."""
    if not period > 0:
        raise MeasureError(f"the oscillator period {period!r} is not positive")
    return period / 2


def widths(pulses):
    return np.array([0.0 if pulse is None else pulse[1] - pulse[0] for pulse in pulses])


def percent_of_scale(seconds):
    return 100.0 * seconds * 1e9 / FULL_SCALE_NS


def error_terms(width, step, d_window, y2_window, t2_window, t2_all, first_flip_all):
    """The three conversion error terms in percent of full scale, with `step` the time of one code."""
    if len(t2_all) != len(first_flip_all) or len(t2_all) == 0:
        raise MeasureError("t2 and first-flip times differ in number or are empty")
    if len(y2_window) != len(t2_window) or len(y2_window) == 0:
        raise MeasureError("Y2 and t2 windows differ in number or are empty")
    if not step > 0:
        raise MeasureError(f"the code step {step!r} is not positive")
    mean_term = percent_of_scale(abs(triangle_mean(d_window) * step - width))
    stage2_term = percent_of_scale(abs(np.mean(y2_window) * step - np.mean(t2_window)))
    flip_term = percent_of_scale(float(np.max(np.abs(np.asarray(t2_all) - np.asarray(first_flip_all)))))
    return mean_term, stage2_term, flip_term


def mean_power(time, current, vdd, start, stop):
    """Mean power in W drawn through a supply whose branch current is `current`."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = -vdd * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid) / (stop - start))

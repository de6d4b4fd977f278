# Ramp linearity tests
import subprocess
import sys

import numpy as np
import pytest

from tdc import linearity

HALF = 12e-9
SLOPE = 0.05e9
THRESHOLD = 0.5


def ramp(bow=0.0, slope=SLOPE, points=4001):
    time = np.linspace(0, 12e-9, points)
    middle = 5e-9
    value = slope * time + bow * ((time - middle) / 1e-9) ** 2
    return time, value, np.full_like(time, THRESHOLD)


def sawtooth(count=7, steps=None, bows=None, step_ns=0.005):
    """Two capacitors that ramp in turn from vss at 50 mV/ns for 11 ns of each 12 ns half period,
    A first, and are emptied in between. steps and bows map a ramp's number (0 is A's first) to a
    step at its start (V) and a bow (V/ns^2) about the middle of its 10 to 90% window."""
    steps, bows = steps or {}, bows or {}
    time = np.arange(0, (count + 1) * HALF, step_ns * 1e-9)
    capacitors = [np.zeros_like(time), np.zeros_like(time)]
    for number in range(count):
        start = 1e-9 + number * HALF
        inside = (time >= start) & (time < start + 11e-9)
        since = time[inside] - start
        middle = 5e-9 - steps.get(number, 0.0) / SLOPE
        value = steps.get(number, 0.0) + SLOPE * since + bows.get(number, 0.0) * ((since - middle) / 1e-9) ** 2
        capacitors[number % 2][inside] = value
    return time, capacitors[0], capacitors[1], np.full_like(time, THRESHOLD)


# Check the fit of one ramp

def test_straight_ramp_has_no_error():
    error, slope = linearity.linearity_error(*ramp())
    assert error == pytest.approx(0, abs=1e-7)
    assert slope == pytest.approx(0.05e9, rel=1e-6)


def test_bowed_ramp_error_is_two_thirds_of_bow():
    # Over 1..9 ns the parabola reaches 16 bow at the ends; the best line sits at a third of that.
    bow = 1.5e-3 / 16
    error, _ = linearity.linearity_error(*ramp(bow))
    assert error == pytest.approx(1e-3, rel=0.03)


def test_window_follows_threshold():
    time, value, threshold = ramp(1.5e-3 / 16)
    wide, _ = linearity.linearity_error(time, value, threshold)
    narrow, _ = linearity.linearity_error(time, value, threshold * 0.5)
    assert narrow < 0.5 * wide


def test_falling_ramp_is_rejected():
    time, value, threshold = ramp()
    with pytest.raises(ValueError):
        linearity.linearity_error(time, 0.6 - value, threshold)


def test_short_ramp_is_rejected():
    time, value, threshold = ramp()
    with pytest.raises(ValueError, match="never reaches"):
        linearity.linearity_error(time, 0.5 * value, threshold * 2)


# Check the ramps of a free-running stage

def test_every_ramp_is_found_in_turn():
    print("linearity test: seven ramps of a straight sawtooth")
    found = linearity.ramps(*sawtooth())
    assert [ramp.capacitor for ramp in found] == list("abababa")
    assert [ramp.start * 1e9 for ramp in found] == pytest.approx([2 + 12 * n for n in range(7)], abs=0.01)
    assert max(ramp.error for ramp in found) < 1e-7
    assert [ramp.slope for ramp in found] == pytest.approx([SLOPE] * 7, rel=1e-6)


def test_a_step_above_the_window_start_fails_and_one_below_does_not():
    print("linearity test: a step at the start of each ramp after a swap")
    after = {number: 0.06 for number in range(1, 7)}
    first, rest = linearity.split(linearity.ramps(*sawtooth(steps=after)))
    assert first.error < 1e-7
    assert min(ramp.error for ramp in rest) > 5e-3
    after = {number: 0.02 for number in range(1, 7)}
    _, rest = linearity.split(linearity.ramps(*sawtooth(steps=after)))
    assert linearity.worst(rest).error < 1e-5


def test_worst_picks_the_larger_bow_in_either_order():
    big, small = 1.5e-3 / 16, 0.75e-3 / 16
    for bows, capacitor in (({2: big, 3: small}, "a"), ({2: small, 3: big}, "b")):
        first, rest = linearity.split(linearity.ramps(*sawtooth(bows=bows)))
        bad = linearity.worst(rest)
        assert bad.error == pytest.approx(1e-3, rel=0.03)
        assert bad.capacitor == capacitor
        assert first.error < 1e-7


def test_first_ramp_must_be_capacitor_a():
    time, capa, capb, threshold = sawtooth()
    with pytest.raises(ValueError, match="capacitor B's"):
        linearity.split(linearity.ramps(time, capb, capa, threshold))


def test_too_few_ramps_after_a_swap_fail():
    with pytest.raises(ValueError, match="3 ramps after a swap"):
        linearity.split(linearity.ramps(*sawtooth(count=4)))
    with pytest.raises(ValueError, match="no capacitor ramps"):
        linearity.split([])


def test_ramp_cut_short_is_not_counted():
    time, capa, capb, threshold = sawtooth()
    capb[(time > 17e-9) & (time < 24e-9)] = 0.2
    found = linearity.ramps(time, capa, capb, threshold)
    assert len(found) == 6
    assert [ramp.capacitor for ramp in found] == list("aababa")


# Run the script

def run(path):
    return subprocess.run([sys.executable, "-m", "tdc.linearity", str(path)], capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_main_prints_figures(tmp_path):
    time, capa, capb, threshold = sawtooth(bows={0: 0.75e-3 / 16, 4: 1.5e-3 / 16})
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, capa, time, capb, time, threshold]))
    result = run(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lin_err_mv"] == pytest.approx(1.0, rel=0.03)
    assert values["lin_first_mv"] == pytest.approx(0.5, rel=0.03)
    assert values["worst_ramp_ns"] == pytest.approx(50.0, abs=0.05)
    assert values["ramps_after_swap"] == 6
    assert values["ramp_slope_mv_ns"] == pytest.approx(50.0, rel=1e-3)


def test_main_fails_on_missing_or_garbled_file(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr
    path = tmp_path / "ramp.txt"
    path.write_text("0 0 0 0 0 0.5\n1e-9 oops 1e-9 0 1e-9 0.5\n2e-9 0.1 2e-9 0 2e-9 0.5\n")
    result = run(path)
    assert result.returncode != 0 and "cannot read" in result.stderr
    path.write_text("0 0 0 0 0 0.5\n1e-9 nan 1e-9 0 1e-9 0.5\n2e-9 0.1 2e-9 0 2e-9 0.5\n")
    result = run(path)
    assert result.returncode != 0 and "not finite" in result.stderr
    time, value, threshold = ramp()
    np.savetxt(path, np.column_stack([time, value, time, threshold]))
    result = run(path)
    assert result.returncode != 0 and "columns" in result.stderr


def test_main_fails_without_enough_swaps(tmp_path):
    time, capa, capb, threshold = sawtooth(count=3)
    path = tmp_path / "ramp.txt"
    np.savetxt(path, np.column_stack([time, capa, time, capb, time, threshold]))
    result = run(path)
    assert result.returncode != 0 and "fewer than 4" in result.stderr
    assert "lin_err_mv" not in result.stdout

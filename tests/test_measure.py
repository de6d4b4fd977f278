# Conversion measurement tests
import numpy as np
import pytest

from tdc import measure


def square(time, rises, falls, vdd=1.8, edge=0.1e-9):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return vdd * value


def test_edges_find_rises_and_falls():
    time = np.linspace(0, 100e-9, 20001)
    value = square(time, [10e-9, 50e-9], [30e-9, 80e-9])
    assert measure.edges(time, value, 1.8) == pytest.approx([10e-9, 50e-9], abs=1e-12)
    assert measure.edges(time, value, 1.8, rising=False) == pytest.approx([30e-9, 80e-9], abs=1e-12)


def test_edges_ignore_runt():
    time = np.linspace(0, 100e-9, 20001)
    value = square(time, [10e-9], [30e-9]) + 0.6 * square(time, [50e-9], [60e-9]) / 1.8
    assert len(measure.edges(time, value, 1.8)) == 1


def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-9, 11)
    rows = np.column_stack([time, 2 * time, time, 3 * time])
    np.savetxt(path, rows)
    read_time, (first, second) = measure.read_wrdata(path, 2)
    assert read_time == pytest.approx(time)
    assert second == pytest.approx(3 * time)


def test_read_wrdata_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "none.txt", 2)
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, 2)
    path.write_text("0 1 0 nan\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.read_wrdata(path, 2)
    path.write_text("0 1 0 2\n2e-9 1 2e-9 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_wrdata(path, 2)
    path.write_text("0 1 0 2\n1e-9 1 1e-9 x\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path, 2)
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="at least 3 rows"):
        measure.read_wrdata(path, 2, rows=3)


VCD = """$timescale 1 fs $end
$var wire 1 ! b1 $end
$var wire 1 " b0 $end
$enddefinitions $end
#0
0!
1"
#1000000
1!
0"
#3000000
x!
"""


def test_vcd_bus_values(tmp_path):
    path = tmp_path / "logic.vcd"
    path.write_text(VCD)
    changes = measure.read_vcd(path)
    assert list(measure.bus_at(changes, ["b1", "b0"], [0.5e-9, 2e-9])) == [1, 2]
    assert list(measure.bus_at(changes, ["b1", "b0"], [0.5e-9, 2e-9], signed=True)) == [1, -2]
    with pytest.raises(measure.MeasureError, match="unknown"):
        measure.bus_at(changes, ["b1", "b0"], [4e-9])
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.bus_at(changes, ["b2"], [2e-9])


def test_vcd_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_vcd(tmp_path / "none.vcd")
    path = tmp_path / "logic.vcd"
    path.write_text("$timescale 1 parsec $end\n")
    with pytest.raises(measure.MeasureError, match="timescale"):
        measure.read_vcd(path)


def test_window_leaves_out_calibration():
    # D[0] and D[1] hold the calibration pulse
    values = [1000, 500] + [7] * 32
    window = measure.conversion_window(values)
    assert len(window) == 32
    assert measure.triangle_mean(window) == pytest.approx(7)
    values = [7] * 34
    values[1] = 1000
    assert measure.triangle_mean(measure.conversion_window(values)) == pytest.approx(7)
    values[2] = 1000
    assert measure.triangle_mean(measure.conversion_window(values)) > 7


def test_window_too_short():
    with pytest.raises(measure.MeasureError, match="need 34"):
        measure.conversion_window([1] * 33)


def test_triangle_weights():
    weights = measure.triangle_weights()
    assert weights.sum() == pytest.approx(1)
    assert weights == pytest.approx(weights[::-1])
    assert weights[0] == pytest.approx(1 / 512)
    assert weights[15] == pytest.approx(weights[16]) and weights[15] == pytest.approx(15.5 / 256)
    assert np.argmax(weights) in (15, 16)


def test_triangle_mean_cancels_second_difference():
    # A doubly differenced error leaves little in the triangular mean
    error = np.random.default_rng(1).uniform(-0.5, 0.5, 40)
    shaped = np.diff(error, 2)[:32]
    assert abs(measure.triangle_mean(3.5 + shaped) - 3.5) < 0.01


def test_calibration_period():
    rises = np.array([5, 10, 20, 30, 40, 50, 60, 90]) * 1e-9
    assert measure.calibration_period(rises, 8e-9, 70e-9) == pytest.approx(10e-9)
    with pytest.raises(measure.MeasureError, match="calibration"):
        measure.calibration_period(rises, 61e-9, 80e-9)


def test_flips_take_both_edges_in_order():
    time = np.linspace(0, 100e-9, 20001)
    value = square(time, [10e-9, 50e-9], [30e-9, 80e-9])
    assert measure.flips(time, value, 1.8) == pytest.approx([10e-9, 30e-9, 50e-9, 80e-9], abs=1e-12)


def test_first_flips_and_widths():
    print("stage 2's input ends at stage 1's first flip of either direction")
    flips = np.array([15, 40, 212, 230, 290]) * 1e-9
    pulses = [(10e-9, 60e-9), (210e-9, 225e-9), None, (280e-9, 300e-9)]
    assert measure.first_flip_times(pulses, flips) == pytest.approx([5e-9, 2e-9, 0, 10e-9])
    assert measure.widths(pulses) == pytest.approx([50e-9, 15e-9, 0, 20e-9])


def test_first_flip_is_a_fall_when_it_comes_first():
    print("a fall ahead of the first rise ends stage 2's input, and rises alone would miss it")
    time = np.linspace(0, 100e-9, 20001)
    ck = square(time, [0, 40e-9], [25e-9, 70e-9])
    pulse = [(20e-9, 90e-9)]
    assert measure.first_flip_times(pulse, measure.flips(time, ck, 1.8)) == pytest.approx([5e-9], abs=1e-12)
    assert measure.first_flip_times(pulse, measure.edges(time, ck, 1.8)) == pytest.approx([20e-9], abs=1e-12)


def test_first_flip_without_a_flip_is_the_width():
    assert measure.first_flip_times([(10e-9, 14e-9)], np.array([20e-9, 30e-9])) == pytest.approx([4e-9])
    assert measure.first_flip_times([(10e-9, 14e-9)], np.array([])) == pytest.approx([4e-9])


def test_code_step_is_half_the_period():
    print("every flip is counted, so a code is half of P1")
    assert measure.code_step(26.68e-9) == pytest.approx(13.34e-9)
    for bad in (0.0, -20e-9, float("nan")):
        with pytest.raises(measure.MeasureError, match="not positive"):
            measure.code_step(bad)


def test_pulse_in():
    rises = np.array([10e-9, 210e-9])
    falls = np.array([60e-9, 250e-9])
    assert measure.pulse_in(rises, falls, 0, 200e-9) == (10e-9, 60e-9)
    assert measure.pulse_in(rises, falls, 300e-9, 400e-9) is None
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.pulse_in(rises, falls[:1], 200e-9, 400e-9)


def error_case(d_value=6.0, y2_value=0.5, t2=5e-9, first=None, step=10e-9):
    t2_all = np.full(33, t2)
    first_flip = t2_all.copy() if first is None else first
    return measure.error_terms(
        width=60e-9, step=step, d_window=np.full(32, d_value), y2_window=np.full(32, y2_value),
        t2_window=np.full(32, t2), t2_all=t2_all, first_flip_all=first_flip)


def test_error_terms_exact():
    assert error_case() == pytest.approx((0, 0, 0))


def test_error_terms_count_in_steps():
    print("a code is the step given, so a step of P1 in place of P1/2 doubles the error")
    assert error_case(d_value=3.0, y2_value=0.25, step=20e-9) == pytest.approx((0, 0, 0))
    assert error_case(step=20e-9)[0] == pytest.approx(40.0)
    assert error_case(step=20e-9)[1] == pytest.approx(5 / 1.5)


def test_error_terms_sizes_and_signs():
    # 0.2 codes of 10 ns is 2 ns, 1.333% of 150 ns, either sign
    assert error_case(d_value=6.2)[0] == pytest.approx(4 / 3)
    assert error_case(d_value=5.8)[0] == pytest.approx(4 / 3)
    assert error_case(y2_value=0.7)[1] == pytest.approx(4 / 3)
    assert error_case(y2_value=0.3)[1] == pytest.approx(4 / 3)


def test_error_terms_worst_period_either_order():
    first = np.full(33, 5e-9)
    first[4] = 8e-9
    first[20] = 3.5e-9
    assert error_case(first=first)[2] == pytest.approx(2.0)
    assert error_case(first=first[::-1])[2] == pytest.approx(2.0)


def test_error_terms_reject_empty_and_bad_step():
    with pytest.raises(measure.MeasureError):
        measure.error_terms(60e-9, 10e-9, np.ones(32), [], [], [1e-9], [1e-9])
    with pytest.raises(measure.MeasureError, match="first-flip"):
        measure.error_terms(60e-9, 10e-9, np.ones(32), np.ones(32), np.ones(32), [1e-9], [])
    with pytest.raises(measure.MeasureError, match="step"):
        error_case(step=0.0)


def test_mean_power():
    time = np.linspace(0, 10e-9, 101)
    current = -np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.mean_power(time, current, 1.8, 0, 4e-9) == pytest.approx(1.8e-3)
    assert measure.mean_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(5.4e-3)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.mean_power(time, current, 1.8, 0, 20e-9)

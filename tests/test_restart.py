# Restart error spread tests
import subprocess
import sys

import pytest

from tdc import restart

SEVEN = "".join(f"restart_err_ps_{index} = {value}\n" for index, value in
                enumerate([-100, 40, -5, 12, 3, -20, 7], start=1))


def test_spread_is_peak_to_peak_in_either_order():
    assert restart.spread({"a": -255.0, "b": -20.0, "c": 3.0}) == pytest.approx(258.0)
    assert restart.spread({"a": 3.0, "b": -20.0, "c": -255.0}) == pytest.approx(258.0)
    assert restart.spread({"a": 10.0, "b": 30.0}) == pytest.approx(20.0)
    assert restart.spread({"a": 30.0, "b": 10.0}) == pytest.approx(20.0)


def test_read_errors_takes_only_restart_lines(tmp_path):
    path = tmp_path / "restart.txt"
    lines = [f"restart_err_ps_{index} = {index}.5\n" for index in range(1, 7)]
    path.write_text("ramp_ps = 1.0e4\n" + "".join(lines) + "residue_mv_1 = 30\n")
    errors = restart.read_errors(path)
    assert list(errors) == [f"restart_err_ps_{index}" for index in range(1, 7)]
    assert errors["restart_err_ps_1"] == 1.5 and errors["restart_err_ps_6"] == 6.5


def run(path):
    return subprocess.run([sys.executable, "-m", "tdc.restart", str(path)], capture_output=True, text=True)


def test_main_prints_spread_and_each_error(tmp_path):
    path = tmp_path / "restart.txt"
    path.write_text(SEVEN)
    result = run(path)
    assert result.returncode == 0
    assert "restart_pp_ps = 140.00" in result.stdout
    assert "restart_err_ps_1 -100.00 ps" in result.stderr


def test_main_fails_on_missing_short_or_garbled_file(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr
    path = tmp_path / "restart.txt"
    path.write_text("".join(SEVEN.splitlines(keepends=True)[:5]))
    result = run(path)
    assert result.returncode != 0 and "at least 6" in result.stderr
    path.write_text(SEVEN.replace("= 12", "= oops"))
    result = run(path)
    assert result.returncode != 0 and "not a number" in result.stderr

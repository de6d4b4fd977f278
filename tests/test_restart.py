# Restart error spread tests
import subprocess
import sys

import pytest

from tdc import restart

RESIDUE = "".join(f"restart_err_ps_{index} = {value}\n" for index, value in
                  enumerate([-100, 40, -5, 12, 3, -20, 7], start=1))
SWAP = "".join(f"swap_err_ps_{index} = {value}\n" for index, value in
               enumerate([2, 49, 97, 197, 142, 112], start=1))


def test_spread_is_peak_to_peak_in_either_order():
    assert restart.spread({"a": -255.0, "b": -20.0, "c": 3.0}) == pytest.approx(258.0)
    assert restart.spread({"a": 3.0, "b": -20.0, "c": -255.0}) == pytest.approx(258.0)
    assert restart.spread({"a": 10.0, "b": 30.0}) == pytest.approx(20.0)
    assert restart.spread({"a": 30.0, "b": 10.0}) == pytest.approx(20.0)


def test_read_errors_takes_only_restart_and_swap_lines(tmp_path):
    path = tmp_path / "restart.txt"
    residue = [f"restart_err_ps_{index} = {index}.5\n" for index in range(1, 7)]
    swap = [f"swap_err_ps_{index} = -{index}.25\n" for index in range(1, 7)]
    path.write_text("ramp_ps = 1.0e4\n" + "".join(residue) + "residue_mv_1 = 30\n" + "".join(swap) + "swap_ps = 9.9e3\n")
    errors = restart.read_errors(path)
    assert list(errors) == [f"restart_err_ps_{index}" for index in range(1, 7)] + [f"swap_err_ps_{index}" for index in range(1, 7)]
    assert errors["restart_err_ps_1"] == 1.5 and errors["swap_err_ps_6"] == -6.25


def run(path):
    return subprocess.run([sys.executable, "-m", "tdc.restart", str(path)], capture_output=True, text=True)


def test_main_prints_spread_over_both_kinds_and_each_error(tmp_path):
    path = tmp_path / "restart.txt"
    path.write_text(RESIDUE + SWAP)
    result = run(path)
    assert result.returncode == 0
    assert "restart_pp_ps = 297.00" in result.stdout
    assert "restart_err_ps_1 -100.00 ps" in result.stderr
    assert "swap_err_ps_4 197.00 ps" in result.stderr
    assert "stops around a swap, 195.00 ps peak to peak" in result.stderr


def test_main_fails_on_missing_short_or_garbled_file(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr
    path = tmp_path / "restart.txt"
    path.write_text("".join(RESIDUE.splitlines(keepends=True)[:5]) + SWAP)
    result = run(path)
    assert result.returncode != 0 and "5 stops at a residue, at least 6" in result.stderr
    path.write_text(RESIDUE + "".join(SWAP.splitlines(keepends=True)[:5]))
    result = run(path)
    assert result.returncode != 0 and "5 stops around a swap, at least 6" in result.stderr
    path.write_text(RESIDUE)
    result = run(path)
    assert result.returncode != 0 and "0 stops around a swap" in result.stderr
    path.write_text((RESIDUE + SWAP).replace("= 12", "= oops"))
    result = run(path)
    assert result.returncode != 0 and "not a number" in result.stderr

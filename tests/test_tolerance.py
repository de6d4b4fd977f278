# Tolerance comparison tests
import pytest

from tdc import tolerance

LINE = "conversion tt width=20n: code_err_pct={err}, err_mean_pct=0.05, power_mw=1.6, p1_ns={p1}, mean_d=1.02"


def write(tmp_path, name, p1, err):
    path = tmp_path / name
    path.write_text("preamble\n" + LINE.format(p1=p1, err=err) + "\nrow power, met\n")
    return str(path)


def test_reads_the_result_line(tmp_path):
    result = tolerance.read_result(write(tmp_path, "a.log", 19.691, 0.17218))
    assert result == {"p1_ns": pytest.approx(19.691), "code_err_pct": pytest.approx(0.17218)}


def test_spread_known_answer():
    results = [{"p1_ns": 20.0, "code_err_pct": 0.30}, {"p1_ns": 20.02, "code_err_pct": 0.25}]
    period, error = tolerance.spread(results)
    assert period == pytest.approx(100 * 0.02 / 20.01)
    assert error == pytest.approx(0.05)


def test_spread_in_both_orders():
    low, high = {"p1_ns": 19.0, "code_err_pct": 0.1}, {"p1_ns": 21.0, "code_err_pct": 0.4}
    assert tolerance.spread([low, high]) == pytest.approx(tolerance.spread([high, low]))
    assert tolerance.spread([low, high])[0] == pytest.approx(10.0)


def test_verdict(tmp_path, capsys):
    close = [write(tmp_path, "a.log", 19.69, 0.17), write(tmp_path, "b.log", 19.70, 0.20)]
    assert tolerance.main(["tolerance"] + close) == 0
    far = close + [write(tmp_path, "c.log", 20.87, 13.0)]
    assert tolerance.main(["tolerance"] + far) == 1
    assert "not held" in capsys.readouterr().out


def test_missing_and_garbled_input_fail(tmp_path, capsys):
    assert tolerance.main(["tolerance", str(tmp_path / "none.log"), str(tmp_path / "none.log")]) == 1
    garbled = tmp_path / "g.log"
    garbled.write_text(LINE.format(p1="fast", err=0.1))
    with pytest.raises(tolerance.ToleranceError, match="not a number"):
        tolerance.read_result(str(garbled))
    empty = tmp_path / "e.log"
    empty.write_text("nothing here\n")
    with pytest.raises(tolerance.ToleranceError, match="no conversion result"):
        tolerance.read_result(str(empty))
    with pytest.raises(tolerance.ToleranceError, match="at least 2"):
        tolerance.spread([{"p1_ns": 1.0, "code_err_pct": 0.0}])

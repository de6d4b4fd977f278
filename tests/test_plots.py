# Datasheet plot tests
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tdc import plots
from test_linearity import sawtooth

CASES = os.path.join(os.path.dirname(__file__), "cases")
VALUES = os.path.join(CASES, "plots_values.csv")
RATE = 5e6
COUNT = 2 ** 16
TONE_HZ = RATE * 236 / COUNT


def comparator(delay=0.8e-9, vdd=1.8, points=6001):
    time = np.linspace(0, 15e-9, points)
    capacitor = 0.05e9 * time
    output = vdd / (1 + np.exp(-(time - 10e-9 - delay) / 20e-12))
    return time, capacitor, np.full_like(time, 0.5), output


def tone(amplitude, harmonic=0.0, noise=0.0, seed=1):
    phase = 2 * np.pi * TONE_HZ * np.arange(COUNT) / RATE
    values = amplitude * (np.sin(phase) + harmonic * np.sin(3 * phase))
    return values + noise * np.random.default_rng(seed).standard_normal(COUNT)


def second_order(amplitude, offset=2.8):
    """Codes of an ideal quantizer whose error is shaped by (1 - z^-1)^2, as D carries q2."""
    signal = offset + amplitude * np.sin(2 * np.pi * 18e3 * np.arange(COUNT) / RATE)
    codes = np.empty(COUNT, dtype=int)
    last, before = 0.0, 0.0
    for index, value in enumerate(signal):
        wanted = value - 2 * last + before
        codes[index] = int(np.floor(wanted + 0.5))
        last, before = codes[index] - wanted, last
    return codes


# Check the comparator delay

def test_comparator_delay_known_answer():
    print("plots test: comparator delay of a known edge")
    crossing, edge = plots.comparator_delay(*comparator(0.8e-9), vdd=1.8)
    assert crossing == pytest.approx(10e-9, abs=2e-12)
    assert edge - crossing == pytest.approx(0.8e-9, abs=2e-12)
    crossing, edge = plots.comparator_delay(*comparator(1.6e-9), vdd=1.8)
    assert edge - crossing == pytest.approx(1.6e-9, abs=2e-12)


def test_comparator_delay_keeps_the_sign_of_an_early_edge():
    crossing, edge = plots.comparator_delay(*comparator(-0.3e-9), vdd=1.8)
    assert edge - crossing == pytest.approx(-0.3e-9, abs=2e-12)


def test_comparator_delay_uses_half_of_vdd():
    time, capacitor, threshold, output = comparator(0.8e-9)
    _, right = plots.comparator_delay(time, capacitor, threshold, output, vdd=1.8)
    _, low = plots.comparator_delay(time, capacitor, threshold, output, vdd=0.9)
    assert right - low > 20e-12


def test_comparator_delay_rejects_falling_output_or_no_crossing():
    time, capacitor, threshold, output = comparator()
    with pytest.raises(plots.PlotError, match="output never rises"):
        plots.comparator_delay(time, capacitor, threshold, 1.8 - output, vdd=1.8)
    with pytest.raises(plots.PlotError, match="never crosses"):
        plots.comparator_delay(time, 0.4 * capacitor, threshold, output, vdd=1.8)


# Check the spectrum and SNDR

def test_sndr_of_a_tone_with_third_harmonic():
    print("plots test: SNDR of a tone with a -40 dBc third harmonic")
    figure, frequency = plots.sndr(tone(1.0, harmonic=0.01))
    assert figure == pytest.approx(40.0, abs=0.05)
    assert frequency == pytest.approx(TONE_HZ, abs=RATE / COUNT)


def test_sndr_of_white_noise_counts_only_the_band():
    # The band holds 2 x 100 kHz / 5 MHz of the noise power.
    sigma = 0.01
    expected = 10 * np.log10(0.5 / (sigma ** 2 * 2 * 100e3 / RATE))
    figure, _ = plots.sndr(tone(1.0, noise=sigma))
    assert figure == pytest.approx(expected, abs=0.3)
    doubled, _ = plots.sndr(tone(2.0, noise=sigma))
    assert doubled - figure == pytest.approx(6.02, abs=0.3)


def test_sndr_of_second_order_shaped_codes():
    print("plots test: SNDR of second-order shaped integer codes")
    # Uniform error of one code shaped by (1 - z^-1)^2 leaves pi^4 / (5 OSR^5) / 12 in band.
    amplitude = 2.8 * 10 ** (-3 / 20)
    noise = np.pi ** 4 / (5 * 25 ** 5) / 12
    expected = 10 * np.log10(amplitude ** 2 / 2 / noise)
    figure, frequency = plots.sndr(second_order(amplitude))
    assert figure == pytest.approx(expected, abs=1.5)
    assert frequency == pytest.approx(18e3, abs=RATE / COUNT)
    half, _ = plots.sndr(second_order(amplitude / 2))
    assert figure - half == pytest.approx(6.02, abs=1.5)


def test_sndr_rejects_too_few_codes_or_no_tone():
    with pytest.raises(plots.PlotError):
        plots.sndr(np.zeros(64))
    with pytest.raises(plots.PlotError):
        plots.sndr(np.full(COUNT, 3))


# Read a sign-off run's values

def test_worst_corner_takes_the_lowest_sndr_in_either_order():
    records = plots.read_values(VALUES)
    assert plots.worst_corner(records, "sndr") == "ss_hot"
    assert plots.worst_corner(list(reversed(records)), "sndr") == "ss_hot"
    swapped = [dict(record) for record in records]
    for record in swapped:
        if record["row"] == "sndr":
            record["value"] = {"tt": 61.0, "ss_hot": 66.0, "ff_hot": 64.0}[record["corner"]]
    assert plots.worst_corner(swapped, "sndr") == "tt"
    with pytest.raises(plots.PlotError, match="no dr_db row"):
        plots.worst_corner(records, "dr_db")


def test_conversion_errors_by_corner_and_width():
    errors = plots.conversion_errors(plots.read_values(VALUES))
    assert set(errors) == {"tt", "ss_hot"}
    assert np.array(errors["tt"]) == pytest.approx(np.array([(20, 0.11), (75, 0.17), (130, 0.09)]))
    assert np.array(errors["ss_hot"]) == pytest.approx(np.array([(20, 0.11), (130, 0.13)]))


def test_values_reader_takes_a_mismatch_row_of_a_whole_sign_off():
    mismatch = [record for record in plots.read_values(VALUES) if record["row"] == "period_mismatch"]
    assert len(mismatch) == 1
    assert mismatch[0]["corner"] == "tt" and mismatch[0]["at"] == {}
    assert mismatch[0]["statistic"] == "sigma of 30 samples" and mismatch[0]["value"] == pytest.approx(1.37)


def test_values_reader_fails_on_missing_or_garbled_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfunction,tt width=20n,oops,% FS,schematic\n")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(path)
    path.write_text('row,where,value,unit,netlist\nperiod_mismatch,"tt samples30, sigma",1.4,%,schematic\n')
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(path)
    path.write_text('row,where,value,unit,netlist\nperiod_mismatch,", sigma of 30 samples",1.4,%,schematic\n')
    with pytest.raises(plots.PlotError, match="no corner"):
        plots.read_values(path)
    path.write_text("row,value\nfunction,0.1\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(plots.PlotError, match="no rows"):
        plots.read_values(path)
    path.write_text("row,where,value,unit,netlist\nfunction,tt,0.1,% FS,schematic\n")
    with pytest.raises(plots.PlotError, match="no width"):
        plots.conversion_errors(plots.read_values(path))


def test_codes_reader_fails_on_missing_garbled_or_short_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_codes(tmp_path / "d.txt")
    path = tmp_path / "d.txt"
    path.write_text("3\n4\n2.5\n" * 2000)
    with pytest.raises(plots.PlotError, match="not an integer"):
        plots.read_codes(path)
    path.write_text("3\n" * 100)
    with pytest.raises(plots.PlotError, match="at least"):
        plots.read_codes(path)
    path.write_text("3\n-1\n" * 3000)
    assert plots.read_codes(path)[:2].tolist() == [3, -1]


def test_view_follows_the_cell_list(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ramp\n* tdc_slice, extracted by Magic\n")
    assert plots.view_of(tmp_path) == "extracted slice"
    (tmp_path / "cells.spice").write_text("* The cells of bench ramp\n* tdc_bias\n* tdc_slice\n")
    assert plots.view_of(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench ref_loop\n* tdc_bias\n")
    with pytest.raises(plots.PlotError, match="does not list"):
        plots.view_of(tmp_path)
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.view_of(tmp_path / "none")


# Run the model command

def fake_model(tmp_path, body):
    path = tmp_path / "model.py"
    path.write_text("import sys\namplitude = float(sys.argv[sys.argv.index('--amplitude-dbfs') + 1])\n" + body)
    return f"{sys.executable} {path}"


def test_model_sndr_reads_one_line(tmp_path):
    command = fake_model(tmp_path, "print('model: running')\nprint(f'sndr_db = {amplitude + 70:.2f}')\n")
    assert plots.model_sndr(command, "p", -3) == pytest.approx(67.0)
    assert plots.model_sndr(command, "p", -40) == pytest.approx(30.0)


def test_model_sndr_fails_on_error_garble_or_no_line(tmp_path):
    with pytest.raises(plots.PlotError, match="exited 3"):
        plots.model_sndr(fake_model(tmp_path, "sys.exit(3)\n"), "p", -3)
    with pytest.raises(plots.PlotError, match="printed sndr_db = oops"):
        plots.model_sndr(fake_model(tmp_path, "print('sndr_db = oops')\n"), "p", -3)
    with pytest.raises(plots.PlotError, match="no single"):
        plots.model_sndr(fake_model(tmp_path, "print('dr_db = 70')\n"), "p", -3)
    with pytest.raises(plots.PlotError, match="cannot run"):
        plots.model_sndr(str(tmp_path / "no_such_command"), "p", -3)


# Run the whole script on a scratch folder

def scratch_run(tmp_path):
    run = tmp_path / "run"
    folder = run / "spec" / "ramp" / "tt"
    folder.mkdir(parents=True)
    time, capa, capb, threshold = sawtooth(steps={number: 0.06 for number in range(1, 7)})
    np.savetxt(folder / "ramp.txt", np.column_stack([time, capa, time, capb, time, threshold]))
    (folder / "cells.spice").write_text("* The cells of bench ramp\n* tdc_slice, extracted by Magic\n")
    shutil.copy(VALUES, run / "spec" / "values.csv")
    for corner, width in [("tt", 20), ("tt", 75), ("tt", 130), ("ss_hot", 20), ("ss_hot", 130)]:
        folder = run / "spec" / "conversion" / f"{corner}_width_{width}n"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* The cells of bench conversion\n* tdc_slice, extracted by Magic\n")
    folder = run / "spec" / "model" / "ss_hot"
    folder.mkdir(parents=True)
    np.savetxt(folder / "d.txt", second_order(2.0), fmt="%d")
    (folder / "model.params").write_text("slope 0.05\n")
    return run


def script(*arguments):
    return subprocess.run([sys.executable, "-m", "tdc.plots", *map(str, arguments)], capture_output=True, text=True)


def test_script_draws_every_plot(tmp_path):
    print("plots test: every plot from a scratch run folder")
    run = scratch_run(tmp_path)
    out = tmp_path / "doc"
    command = fake_model(tmp_path, "print(f'sndr_db = {amplitude + 70:.2f}')\n")
    result = script(run, "--out", out, "--model-command", command, "--plots", "ramp,code,spectrum,sndr", "--jobs", 2)
    assert result.returncode == 0, result.stderr
    for name in ("ramp", "code", "spectrum", "sndr"):
        size = os.path.getsize(out / f"{name}.png")
        assert 5_000 < size < 60_000
    assert "model SNDR at -3 dBFS, ss_hot: 67.0 dB" in result.stdout


def test_script_fails_and_names_each_plot_it_could_not_make(tmp_path):
    run = scratch_run(tmp_path)
    (run / "spec" / "model" / "ss_hot" / "d.txt").unlink()
    result = script(run, "--out", tmp_path / "doc", "--plots", "ramp,comparator,spectrum")
    assert result.returncode != 0
    assert "could not make comparator" in result.stderr
    assert "could not make spectrum" in result.stderr
    assert "could not make ramp" not in result.stderr
    assert os.path.exists(tmp_path / "doc" / "ramp.png")


def test_script_fails_on_a_model_corner_with_no_run(tmp_path):
    run = scratch_run(tmp_path)
    result = script(run, "--out", tmp_path / "doc", "--plots", "spectrum", "--model-corner", "tt")
    assert result.returncode != 0 and "spec/model/tt/d.txt" in result.stderr


def test_script_rejects_an_unknown_plot(tmp_path):
    result = script(tmp_path, "--plots", "ramp,eye")
    assert result.returncode != 0 and "unknown plot eye" in result.stderr

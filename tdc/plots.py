# Datasheet plots

import argparse
import concurrent.futures
import csv
import os
import re
import shlex
import subprocess
import sys

import numpy as np

from tdc import linearity, measure

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PLOTS = ("ramp", "comparator", "code", "spectrum", "sndr")
CARRIER_HZ = 5e6
BAND_HZ = 100e3
FULL_SCALE_NS = 150.0
LOBE_BINS = 4
MIN_CODES = 4096
AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3)
MODEL_COMMAND = "python3 -m tdc.model"
FIGURE_SIZE = (5.0, 3.4)
DPI = 100
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class PlotError(Exception):
    pass


# Measure waveforms and codes

def first_rise(time, value, level):
    """Time at which value first rises through level."""
    above = value >= level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if rising.size == 0:
        raise PlotError(f"never rises through {level:.4g} V")
    index = rising[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def comparator_delay(time, capacitor, threshold, output, vdd):
    """Crossing time of the capacitor over the threshold and the output's rise through vdd/2,
    taken as the comp_delay bench takes them (first rise of each)."""
    try:
        crossing = first_rise(time, capacitor - threshold, 0.0)
    except PlotError:
        raise PlotError("the capacitor never crosses the threshold") from None
    try:
        edge = first_rise(time, output, 0.5 * vdd)
    except PlotError:
        raise PlotError("the comparator output never rises through vdd/2") from None
    return crossing, edge


def window(count):
    """Four-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def spectrum(codes, rate=CARRIER_HZ):
    """Frequencies (Hz) and windowed power per bin of a code sequence, its mean removed."""
    values = np.asarray(codes, dtype=float)
    values = values - values.mean()
    power = np.abs(np.fft.rfft(values * window(values.size))) ** 2
    return np.fft.rfftfreq(values.size, 1.0 / rate), power


def sndr(codes, rate=CARRIER_HZ, band=BAND_HZ):
    """In-band SNDR (dB) and tone frequency (Hz): the largest in-band tone and its window lobe
    against every other in-band bin above the DC lobe."""
    frequency, power = spectrum(codes, rate)
    top = int(np.floor(band / (frequency[1] - frequency[0])))
    if top <= 3 * LOBE_BINS:
        raise PlotError("too few codes for the band")
    in_band = power[:top + 1].copy()
    in_band[:LOBE_BINS + 1] = 0.0
    tone = int(np.argmax(in_band))
    lobe = slice(max(tone - LOBE_BINS, LOBE_BINS + 1), tone + LOBE_BINS + 1)
    signal = float(np.sum(in_band[lobe]))
    in_band[lobe] = 0.0
    noise = float(np.sum(in_band))
    if not signal > 0 or not noise > 0:
        raise PlotError("no tone or no noise in the band")
    return 10 * np.log10(signal / noise), float(frequency[tone])


def worst_corner(values, row):
    """Corner of the smallest figure of a row, from read_values records."""
    figures = [(record["value"], record["corner"]) for record in values if record["row"] == row]
    if not figures:
        raise PlotError(f"no {row} row in the run's values")
    return min(figures)[1]


def conversion_errors(values, row="function"):
    """Conversion error (% FS) against width (ns) for each corner, widths in order."""
    errors = {}
    for record in values:
        if record["row"] != row:
            continue
        if "width" not in record["at"]:
            raise PlotError(f"a {row} row has no width: {record['where']}")
        width = spice_number(record["at"]["width"]) * 1e9
        errors.setdefault(record["corner"], []).append((width, record["value"]))
    if not errors:
        raise PlotError(f"no {row} row in the run's values")
    return {corner: sorted(points) for corner, points in errors.items()}


# Read sign-off files

def spice_number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise PlotError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def read_values(path):
    """Rows of a sign-off values.csv: row, corner, at (dict), value, unit, where."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    records = []
    for line, row in enumerate(rows, start=2):
        if None in row or any(row.get(key) is None for key in ("row", "where", "value", "unit")):
            raise PlotError(f"{path}:{line}: expected the columns row, where, value, unit")
        # A mismatch row's place reads "tt, sigma of 30 samples"
        place, _, statistic = row["where"].partition(",")
        words = place.split()
        if not words:
            raise PlotError(f"{path}:{line}: no corner")
        try:
            at = dict(word.split("=", 1) for word in words[1:])
            value = float(row["value"])
        except ValueError:
            raise PlotError(f"{path}:{line}: cannot read {row['where']!r} = {row['value']!r}") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}:{line}: value is not finite")
        records.append({"row": row["row"], "corner": words[0], "at": at, "value": value,
                        "unit": row["unit"], "where": row["where"], "statistic": statistic.strip()})
    if not records:
        raise PlotError(f"{path} holds no rows")
    return records


def read_codes(path):
    """One integer code a line, as the model bench writes d.txt."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    try:
        codes = np.array([int(line) for line in lines])
    except ValueError:
        raise PlotError(f"{path}: a line is not an integer") from None
    if codes.size < MIN_CODES:
        raise PlotError(f"{path}: {codes.size} codes, at least {MIN_CODES} needed")
    return codes


def read_parameter(path, name):
    """Value of a .param in a deck."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise PlotError(f"{path} sets no {name}")
    return spice_number(found[-1])


def view_of(folder):
    """Whether a run simulated the drawn slice as extracted, from its cell list."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            names = [line[1:].strip() for line in handle if line.startswith("* ")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    slice_lines = [name for name in names if name.split(",")[0] == "tdc_slice"]
    if not slice_lines:
        raise PlotError(f"{path} does not list tdc_slice")
    return "extracted slice" if "extracted" in slice_lines[0] else "schematic"


def model_sndr(command, params, amplitude):
    """SNDR (dB) that the model command prints for one amplitude."""
    arguments = shlex.split(command) + ["--params", params, "--amplitude-dbfs", f"{amplitude:g}"]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"cannot run {command}: {error.strerror}") from None
    if result.returncode != 0:
        raise PlotError(f"{command} at {amplitude:g} dBFS exited {result.returncode}: "
                        f"{result.stderr.strip()[-300:]}")
    found = re.findall(r"^sndr_db\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{command} at {amplitude:g} dBFS printed no single sndr_db line")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{command} at {amplitude:g} dBFS printed sndr_db = {found[0]}") from None
    if not np.isfinite(value):
        raise PlotError(f"{command} at {amplitude:g} dBFS printed sndr_db = {found[0]}")
    return value


# Find a run's files

def find(runs, *parts):
    """First of the run folders that holds spec/<parts...>."""
    for run in runs:
        path = os.path.join(run, "spec", *parts)
        if os.path.exists(path):
            return run, path
    raise PlotError(f"no run holds spec/{'/'.join(parts)} (looked in {', '.join(runs)})")


def run_name(run, names):
    return names.get(run, os.path.basename(os.path.normpath(run)))


# Draw the figures

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    shape, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return pyplot, shape, list(axes[:, 0])


def save(pyplot, shape, caption, path):
    shape.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    shape.tight_layout(rect=(0, 0.04, 1, 1))
    shape.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(shape)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_ramp(runs, names, corner, out):
    run, path = find(runs, "ramp", corner, "ramp.txt")
    try:
        time, (capa, capb, threshold) = measure.read_wrdata(path, 3, rows=3)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    try:
        first, after = linearity.split(linearity.ramps(time, capa, capb, threshold))
    except ValueError as error:
        raise PlotError(str(error)) from None
    bad = linearity.worst(after)
    view = view_of(os.path.dirname(path))

    # Draw both capacitors around the worst ramp after a swap
    pyplot, shape, (top, bottom) = figure(2)
    shown = (time > bad.start - 3e-9) & (time < bad.grid[-1] + 1e-9)
    top.plot(time[shown] * 1e9, capa[shown], label="capa")
    top.plot(time[shown] * 1e9, capb[shown], label="capb")
    top.plot(time[shown] * 1e9, threshold[shown], "--", label="vth (filtered)")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=7)
    top.set_title(f"Ramp of capacitor {bad.capacitor.upper()} after a swap, {bad.slope * 1e-6:.1f} mV/ns", fontsize=8)

    # Draw its deviation and that of A's first ramp after reset on the same time scale
    bottom.plot(bad.grid * 1e9, bad.residual * 1e3, color="C2", label="after a swap")
    offset = bad.grid[0] - first.grid[0]
    bottom.plot((first.grid + offset) * 1e9, first.residual * 1e3, color="C4", label="first after rst")
    bottom.axhline(2.0, color="C3", lw=0.8, ls=":")
    bottom.axhline(-2.0, color="C3", lw=0.8, ls=":")
    bottom.set_ylabel("deviation, mV")
    bottom.set_xlabel("time, ns")
    bottom.legend(loc="lower right", fontsize=7)
    bottom.set_title(f"10 to 90% of swing, worst {bad.error * 1e3:.2f} mV after a swap, "
                     f"{first.error * 1e3:.2f} mV first (limit 2 mV)", fontsize=8)
    save(pyplot, shape, f"{view}, {corner}, bench ramp, run {run_name(run, names)}", os.path.join(out, "ramp.png"))


def plot_comparator(runs, names, corner, out):
    run, path = find(runs, "comp_delay", corner, "comp_delay.txt")
    try:
        time, (capacitor, threshold, output) = measure.read_wrdata(path, 3, rows=3)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    folder = os.path.dirname(path)
    vdd = read_parameter(os.path.join(folder, "run.sp"), "vdd")
    crossing, edge = comparator_delay(time, capacitor, threshold, output, vdd)
    view = view_of(folder)
    shown = (time > crossing - 3e-9) & (time < max(edge, crossing) + 2e-9)

    # Draw the crossing and the output edge on one time axis
    pyplot, shape, (top, bottom) = figure(2)
    top.plot(time[shown] * 1e9, capacitor[shown], label="capa")
    top.plot(time[shown] * 1e9, threshold[shown], "--", label="vth (filtered)")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=7)
    top.set_title(f"Comparator delay {(edge - crossing) * 1e9:.2f} ns", fontsize=8)
    bottom.plot(time[shown] * 1e9, output[shown], color="C2", label="outa")
    bottom.axhline(0.5 * vdd, color="0.5", lw=0.8, ls=":")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time, ns")
    bottom.legend(loc="upper left", fontsize=7)
    for axis in (top, bottom):
        axis.axvline(crossing * 1e9, color="C3", lw=0.8)
        axis.axvline(edge * 1e9, color="C3", lw=0.8, ls="--")
    save(pyplot, shape, f"{view}, {corner}, bench comp_delay, run {run_name(run, names)}",
         os.path.join(out, "comparator.png"))


def plot_code(runs, names, out):
    run, path = find(runs, "values.csv")
    errors = conversion_errors(read_values(path))
    views = set()
    for name, points in errors.items():
        for width, _ in points:
            folder = os.path.join(run, "spec", "conversion", f"{name}_width_{width:g}n")
            views.add(view_of(folder))

    # Draw the error of each corner against the width
    pyplot, shape, (axis,) = figure(1)
    for name in [name for name in CORNERS if name in errors] + sorted(set(errors) - set(CORNERS)):
        widths, values = zip(*errors[name])
        axis.plot(widths, values, "o-", label=name)
    axis.axhline(2.0, color="C3", lw=0.8, ls=":", label="limit")
    axis.set_xlim(0, FULL_SCALE_NS)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("pulse width, ns")
    axis.set_ylabel("conversion error, % of 150 ns")
    axis.set_title("Worst conversion error over 32 carrier periods", fontsize=8)
    axis.legend(fontsize=7)
    save(pyplot, shape, f"{' and '.join(sorted(views))}, bench conversion, run {run_name(run, names)}",
         os.path.join(out, "code.png"))


def model_corner(runs, corner):
    if corner:
        return corner
    _, path = find(runs, "values.csv")
    return worst_corner(read_values(path), "sndr")


def plot_spectrum(runs, names, corner, out):
    corner = model_corner(runs, corner)
    run, path = find(runs, "model", corner, "d.txt")
    codes = read_codes(path)
    frequency, power = spectrum(codes)
    figure_db, tone = sndr(codes)
    relative = 10 * np.log10(np.maximum(power / np.max(power), 1e-20))

    # Draw the spectrum of D against the band edge
    pyplot, shape, (axis,) = figure(1)
    axis.semilogx(frequency[1:], relative[1:], lw=0.5)
    axis.axvline(BAND_HZ, color="C3", lw=0.8, ls=":")
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("dB relative to the tone")
    axis.set_title(f"D, {codes.size} periods, {tone / 1e3:.1f} kHz tone, SNDR {figure_db:.1f} dB in 100 kHz",
                   fontsize=8)
    save(pyplot, shape, f"model, {corner}, bench model, run {run_name(run, names)}",
         os.path.join(out, "spectrum.png"))


def plot_sndr(runs, names, corner, out, command=MODEL_COMMAND, amplitudes=AMPLITUDES_DBFS, jobs=1):
    corner = model_corner(runs, corner)
    run, params = find(runs, "model", corner, "model.params")

    # Run the model once an amplitude
    def one(amplitude):
        figure_db = model_sndr(command, params, amplitude)
        print(f"plots: model SNDR at {amplitude:g} dBFS, {corner}: {figure_db:.1f} dB", flush=True)
        return figure_db

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        figures = list(pool.map(one, amplitudes))

    # Draw SNDR against amplitude with the 60 dB row
    pyplot, shape, (axis,) = figure(1)
    axis.plot(amplitudes, figures, "o-")
    axis.axhline(60.0, color="C3", lw=0.8, ls=":")
    axis.set_xlabel("input amplitude, dBFS")
    axis.set_ylabel("SNDR in 100 kHz, dB")
    axis.set_title("18 kHz sine, OSR 25", fontsize=8)
    save(pyplot, shape, f"model, {corner}, parameters of bench model, run {run_name(run, names)}",
         os.path.join(out, "sndr.png"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.plots", description="Draw the datasheet's plots.")
    parser.add_argument("runs", nargs="+", help="sign-off output folders, searched in order")
    parser.add_argument("--plots", default=",".join(PLOTS), help="comma-separated list of " + ", ".join(PLOTS))
    parser.add_argument("--out", default="doc")
    parser.add_argument("--corner", default="tt", help="corner of the ramp and comparator plots")
    parser.add_argument("--model-corner", default="", help="corner of the model plots (default: lowest sndr)")
    parser.add_argument("--model-command", default=MODEL_COMMAND)
    parser.add_argument("--jobs", type=int, default=1, help="model runs side by side for the SNDR plot")
    parser.add_argument("--name", action="append", default=[], metavar="FOLDER=NAME",
                        help="name of a run as printed under its plots")
    options = parser.parse_args(argv)

    wanted = [name.strip() for name in options.plots.split(",") if name.strip()]
    unknown = [name for name in wanted if name not in PLOTS]
    if unknown or not wanted:
        parser.error(f"unknown plot {', '.join(unknown) or '(none)'}; choose from {', '.join(PLOTS)}")
    names = {}
    for item in options.name:
        folder, _, name = item.partition("=")
        if not name:
            parser.error(f"--name needs FOLDER=NAME, got {item!r}")
        names[folder] = name
    os.makedirs(options.out, exist_ok=True)

    # Draw each plot, keeping going past one that cannot be made
    makers = {
        "ramp": lambda: plot_ramp(options.runs, names, options.corner, options.out),
        "comparator": lambda: plot_comparator(options.runs, names, options.corner, options.out),
        "code": lambda: plot_code(options.runs, names, options.out),
        "spectrum": lambda: plot_spectrum(options.runs, names, options.model_corner, options.out),
        "sndr": lambda: plot_sndr(options.runs, names, options.model_corner, options.out,
                                  options.model_command, jobs=options.jobs),
    }
    failed = []
    for name in wanted:
        print(f"plots: drawing {name}")
        try:
            makers[name]()
        except PlotError as error:
            print(f"plots: could not make {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(wanted)} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"plots: made {len(wanted)} plots in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

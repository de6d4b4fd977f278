# Real-number model runs and their spectra
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from tdc import blocks, measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/tdc_model_bench.sv", "model/tdc_model.sv", "model/tdc_stage_model.sv",
           "rtl/tdc_counter.sv", "rtl/tdc_dcf.sv", "rtl/tdc_sinc3.sv", "rtl/tdc_logic.sv"]
MISMATCH = ROOT / "model" / "mismatch.params"
FREE_BENCH = ["model/tdc_stage_free.sv", "model/tdc_stage_model.sv"]
HALF_TOLERANCE = 0.003
QUIET = ("ktc_noise_uv", "comp_noise_uv")

CARRIER_NS = 200.0
FULL_SCALE_NS = 150.0
PULSE_RISE_NS = 20.0
POINTS = 1 << 16
SETTLING = 64
TONE_HZ = 18e3
BAND_HZ = 100e3
SAMPLE_HZ = 1e9 / CARRIER_NS
SNDR_DBFS = -3.0
DYNAMIC_RANGE_DBFS = (-20.0, -40.0, -60.0, -80.0)

# Bins of a Blackman-Harris main lobe on each side of a tone, and at DC
LOBE = 4

NAMES = ["period_ns", "half_difference_ns", "slope_mv_ns", "threshold_mv", "reset_level_mv", "comp_delay_ns",
         "latch_delay_ns", "restart_gate_ns", "stop_delay_ns", "latch_close_at_stop", "restart_points", "swap_points",
         "droop_uv_ns", "ktc_noise_uv", "comp_noise_uv", "period_mismatch_pct", "offset_a1_mv", "offset_b1_mv",
         "offset_a2_mv", "offset_b2_mv", "seed"]
CURVES = {"restart_points": ("restart_residue_mv", "restart_error_ps"), "swap_points": ("swap_time_ns", "swap_error_ps")}
COUNTS = ("restart_points", "swap_points", "latch_close_at_stop", "seed")


class ModelError(Exception):
    pass


# Parameter files

def read_params(path, required=NAMES):
    """Name and value of each line of a parameter file; '#' starts a comment."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number} is not a name and a number: {line.strip()!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path} line {number} is not a name and a number: {line.strip()!r}") from None
        if not math.isfinite(values[words[0]]):
            raise ModelError(f"{path} line {number} holds a value that is not finite")
    missing = [name for name in required if name not in values]
    for count, kinds in CURVES.items():
        if count in values:
            missing += [f"{kind}_{index}" for index in range(1, int(values[count]) + 1)
                        for kind in kinds if f"{kind}_{index}" not in values]
    if missing:
        raise ModelError(f"{path} lacks " + ", ".join(missing))
    return values


def write_params(path, values, header):
    lines = [f"# {line}" for line in header]
    for name, value in values.items():
        text = f"{int(value)}" if name in COUNTS else f"{value:.6g}"
        lines.append(f"{name} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def fixed_mismatch(zero=False):
    """The fixed mismatch table, or the same names at zero."""
    values = read_params(MISMATCH, required=["period_mismatch_pct", "offset_a1_mv", "offset_b1_mv",
                                             "offset_a2_mv", "offset_b2_mv"])
    return {name: 0.0 if zero else value for name, value in values.items()}


# Stimulus and runs

def tone_bin(frequency=TONE_HZ, points=POINTS):
    """The odd bin nearest a frequency, so that the tone is coherent and visits every phase."""
    exact = frequency * points / SAMPLE_HZ
    lower = int(math.floor(exact)) | 1
    if lower > exact:
        lower -= 2
    return lower if exact - lower <= lower + 2 - exact else lower + 2


def sine_widths(amplitude_dbfs, points=POINTS, settling=SETTLING):
    """Pulse widths (ns) of a coherent sine about mid-scale, with a settling lead."""
    amplitude = FULL_SCALE_NS / 2 * 10 ** (amplitude_dbfs / 20)
    index = np.arange(-settling, points)
    return FULL_SCALE_NS / 2 + amplitude * np.sin(2 * np.pi * tone_bin(points=points) * index / points)


def write_stimulus(path, widths, rise=PULSE_RISE_NS):
    with open(path, "w") as handle:
        for width in widths:
            handle.write(f"{rise:.6f} {max(width, 0.0):.6f}\n")


def compile_model(run_dir):
    target = Path(run_dir) / "tdc_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / name) for name in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed:\n" + result.stderr)
    return target


def run_model(run_dir, params, widths, name, rise=PULSE_RISE_NS, program=None):
    """Run the model on one pulse a carrier period; return Y1, Y2, D by pulse and the CPU time."""
    run_dir = Path(run_dir)
    program = program or compile_model(run_dir)
    stimulus = run_dir / f"{name}.stimulus"
    output = run_dir / f"{name}.out"
    write_stimulus(stimulus, widths, rise)
    output.unlink(missing_ok=True)
    before = _children_cpu()
    result = subprocess.run(["vvp", "-n", str(program), f"+params={params}", f"+stimulus={stimulus}",
                             f"+output={output}"], capture_output=True, text=True)
    cpu = _children_cpu() - before
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)|\bfatal\b", result.stdout + result.stderr, re.MULTILINE):
        raise ModelError(f"the model run {name} failed: " + (result.stdout + result.stderr).strip()[-500:])
    y1, y2, d = read_output(output, len(widths))
    return y1, y2, d, cpu


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def read_output(path, count):
    """Y1, Y2 and D of each pulse from the testbench's output, every D valid."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 5 or not all(re.fullmatch(r"-?\d+", word) for word in words):
            raise ModelError(f"{path} line {number} is not five integers: {line.strip()!r}")
        rows.append([int(word) for word in words])
    if len(rows) != count:
        raise ModelError(f"{path} holds {len(rows)} pulses, expected {count}")
    table = np.array(rows, dtype=int)
    if not np.array_equal(table[:, 0], np.arange(count)):
        raise ModelError(f"{path} does not number its pulses in order")
    if not np.all(table[2:, 4] == 1):
        raise ModelError(f"{path} has D not valid after the second pulse")
    return table[:, 1], table[:, 2], table[:, 3]


# Half periods of the stage model

def free_halves(run_dir, params):
    """Mean half periods (ns) of capacitors A and B of the stage model running free after a reset."""
    run_dir = Path(run_dir)
    program = run_dir / "tdc_stage_free.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / name) for name in FREE_BENCH],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed:\n" + result.stderr)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={params}"], capture_output=True, text=True)
    (run_dir / "tdc_stage_free.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)|\bfatal\b", result.stdout + result.stderr, re.MULTILINE):
        raise ModelError("the free stage model run failed: " + (result.stdout + result.stderr).strip()[-500:])
    return flip_halves(result.stdout)


def flip_halves(text):
    """Mean half periods (ns) of A (ck high) and B (ck low) from `ck LEVEL TIME` lines, after the first flip."""
    rises, falls = [], []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ck" and words[1] in ("0", "1"):
            (rises if words[1] == "1" else falls).append(float(words[2]))
    if not rises or not falls:
        raise ModelError(f"the stage model flipped {len(rises)} times up and {len(falls)} times down")
    first = min(rises + falls)
    try:
        half_a, half_b = blocks.half_periods(np.array(rises), np.array(falls), first)
    except measure.MeasureError as error:
        raise ModelError(f"stage model: {error}") from None
    return float(np.mean(half_a)), float(np.mean(half_b))


def check_halves(run_dir, values):
    """Run the stage model free with no mismatch or noise, and hold its half periods to the measured ones."""
    quiet = dict(values)
    quiet.update(fixed_mismatch(zero=True))
    quiet.update({name: 0.0 for name in QUIET})
    params = Path(run_dir) / "model_quiet.params"
    write_params(params, quiet, ["Model parameters with no mismatch or noise, for the half-period check."])
    found = free_halves(run_dir, params)
    for name, model_half, half in zip("AB", found, measured_halves(values)):
        if abs(model_half - half) > HALF_TOLERANCE * half:
            raise ModelError(f"the stage model's half period of {name} is {model_half:.4f} ns "
                             f"against {half:.4f} ns measured")
    return found


def measured_halves(values):
    """The half periods (ns) of A and B that a parameter set gives."""
    return ((values["period_ns"] + values["half_difference_ns"]) / 2,
            (values["period_ns"] - values["half_difference_ns"]) / 2)


# Spectra

def blackman_harris(points):
    """Four-term Blackman-Harris window, periodic form."""
    phase = 2 * np.pi * np.arange(points) / points
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def spectrum_powers(samples, tone, band_hz=BAND_HZ, sample_hz=SAMPLE_HZ):
    """Signal power and in-band noise and distortion power of a coherent tone in one record."""
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    if points < 1024 or not np.all(np.isfinite(samples)):
        raise ModelError(f"a spectrum needs at least 1024 finite samples, got {points}")
    band = int(band_hz * points / sample_hz)
    if not (LOBE < tone - LOBE and tone + LOBE < band):
        raise ModelError(f"tone bin {tone} lies outside the band of {band} bins")
    power = np.abs(np.fft.rfft((samples - samples.mean()) * blackman_harris(points))) ** 2
    signal = power[tone - LOBE:tone + LOBE + 1].sum()
    noise = power[LOBE + 1:band + 1].sum() - signal
    if not noise > 0:
        raise ModelError("the record has no in-band noise, so SNDR is unbounded")
    return float(signal), float(noise)


def sndr_db(samples, tone, band_hz=BAND_HZ, sample_hz=SAMPLE_HZ):
    signal, noise = spectrum_powers(samples, tone, band_hz, sample_hz)
    return 10 * math.log10(signal / noise)


def dynamic_range_db(levels_dbfs, sndrs_db):
    """Full scale over the smallest sine that reads at 0 dB SNDR, from SNDR at several amplitudes.

    A noise floor taken from one small-signal record overstates the range of a converter
    with a dead zone, which hides a small tone along with its noise, so the crossing of
    0 dB is found instead. Going down from the largest amplitude, the first level at or
    under 0 dB and the one above it bound the crossing. Past either end of the levels the
    SNDR is extrapolated at 1 dB a dB.
    """
    if len(levels_dbfs) != len(sndrs_db) or len(levels_dbfs) < 2:
        raise ModelError("dynamic range needs SNDR at two or more amplitudes, one figure each")
    pairs = sorted(zip(levels_dbfs, sndrs_db), reverse=True)
    if not all(math.isfinite(level) and math.isfinite(sndr) for level, sndr in pairs):
        raise ModelError("dynamic range needs finite amplitudes and SNDR figures")
    if len({level for level, _ in pairs}) != len(pairs):
        raise ModelError("dynamic range needs distinct amplitudes")

    # Extrapolate above the largest level if even that reads under 0 dB
    if pairs[0][1] <= 0:
        return extrapolated_range(pairs[0])
    for (high, high_sndr), (low, low_sndr) in zip(pairs, pairs[1:]):
        if low_sndr <= 0:
            crossing = low + (0 - low_sndr) * (high - low) / (high_sndr - low_sndr)
            return -crossing
    return extrapolated_range(pairs[-1])


def extrapolated_range(pair):
    level, sndr = pair
    return sndr - level


def read_codes(path, points=POINTS):
    """The values of D, one a line."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    values = []
    for number, line in enumerate(lines, start=1):
        if not re.fullmatch(r"-?\d+", line):
            raise ModelError(f"{path} line {number} is not an integer: {line!r}")
        values.append(int(line))
    if len(values) != points:
        raise ModelError(f"{path} holds {len(values)} values of D, expected {points}")
    return np.array(values)


def sine_run(run_dir, params, amplitude_dbfs, name, program=None):
    """SNDR (dB) of D for a sine at amplitude_dbfs, and its 2^16 values of D."""
    widths = sine_widths(amplitude_dbfs)
    _, _, d, cpu = run_model(run_dir, params, widths, name, program=program)

    # Any 2^16 values in a row are coherent, because the sine repeats every 2^16 pulses
    codes = d[SETTLING:]
    return sndr_db(codes, tone_bin()), codes, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.model", description="Run the model on a coherent sine.")
    parser.add_argument("--params", required=True, help="parameter file")
    parser.add_argument("--amplitude-dbfs", type=float, default=SNDR_DBFS, help="sine amplitude in dB of full scale")
    parser.add_argument("--out", help="folder for the run's files (a temporary one if not given)")
    args = parser.parse_args(argv)
    try:
        read_params(args.params)
        with tempfile.TemporaryDirectory() as scratch:
            run_dir = Path(args.out or scratch)
            run_dir.mkdir(parents=True, exist_ok=True)
            print(f"model: {args.params} at {args.amplitude_dbfs:g} dBFS", flush=True)
            sndr, _, cpu = sine_run(run_dir, Path(args.params).resolve(), args.amplitude_dbfs, "sine")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model: run took {cpu:.1f} s of CPU", flush=True)
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

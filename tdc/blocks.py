# Block runs for the model's parameters
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from tdc import measure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

EDGE = 0.2e-9
RESET_WIDTH = 5e-9
RESET_TO_PULSE = 5e-9
FREE_RUN = 190e-9
FREE_START = 30e-9
FREE_RISES = 4
FREE_HALVES = 3
HOLD = 50e-9
DROOP_SETTLE = 10e-9
READ_LEAD = 0.5e-9
TAIL = 4e-9
GAP = 5e-9
LAST_STOP_MARGIN = 0.6e-9
STOP_WINDOW = (0.2, 0.8)
EARLY_STOPS = (0.25e-9, 0.5e-9, 0.8e-9)
RESTART_FRACTIONS = (0.15, 0.45, 0.75)
ARM = 0.05
SIGNALS = ("tin", "ck", "capa", "capb", "vthf", "outa", "outb")


class BlockError(Exception):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def fill(template, values):
    """A deck from its template with every @name@ replaced."""
    text = template
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[a-z0-9_]+@", text)
    if left:
        raise BlockError("deck placeholders left unfilled: " + ", ".join(sorted(set(left))))
    return text


def pwl(points):
    return " ".join(f"{moment:.12g} {level}" for moment, level in points)


def simulate(deck, run_dir):
    """Run one ngspice deck in run_dir; return its CPU seconds and log text."""
    log = run_dir / (deck.stem + ".log")
    before = os.times()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    after = os.times()
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|timestep too small|singular matrix|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise BlockError(f"ngspice failed on {deck.name} (exit {result.returncode}): " + "; ".join(failed[:5]))
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return cpu, text


# Waveform measurements

def rising_crossings(time, signal, reference, arm=ARM):
    """Times at which signal rises through reference, each after falling arm below it."""
    difference = np.asarray(signal) - np.asarray(reference)
    found = []
    armed = difference[0] < -arm
    for index in range(1, len(difference)):
        if difference[index] < -arm:
            armed = True
        elif armed and difference[index] >= 0 > difference[index - 1]:
            fraction = -difference[index - 1] / (difference[index] - difference[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def first_after(times, moment, before=None):
    later = times[times > moment]
    if before is not None:
        later = later[later < before]
    if len(later) == 0:
        window = f" and {before * 1e9:.3f} ns" if before is not None else ""
        raise measure.MeasureError(f"no event between {moment * 1e9:.3f} ns{window}")
    return float(later[0])


def fitted_slope(time, ramp, start, stop, low, high):
    """Least-squares slope (V/s) of ramp between the levels low and high inside start..stop."""
    inside = (time >= start) & (time <= stop) & (ramp >= low) & (ramp <= high)
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError(f"too few ramp points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    slope, _ = np.polyfit(time[inside], ramp[inside], 1)
    if slope <= 0:
        raise measure.MeasureError("the ramp does not rise")
    return float(slope)


def half_periods(ck_rises, ck_falls, after):
    """A's half periods (ck rise to fall) and B's (ck fall to rise) from the first flip at or after `after`."""
    flips = sorted([(float(moment), 1) for moment in ck_rises if moment >= after] +
                   [(float(moment), 0) for moment in ck_falls if moment >= after])
    halves = {1: [], 0: []}
    for (start, level), (stop, next_level) in zip(flips, flips[1:]):
        if next_level == level:
            raise measure.MeasureError(f"ck flips the same way twice, at {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        halves[level].append(stop - start)
    if min(len(halves[1]), len(halves[0])) < FREE_HALVES:
        raise measure.MeasureError(f"{len(halves[1])} half periods of A and {len(halves[0])} of B in the free run, "
                                   f"need {FREE_HALVES} of each")
    return np.array(halves[1]), np.array(halves[0])


def free_run_timing(time, waves, vdd):
    """Period, half periods, slope, threshold, delays and the timing of the free run after a reset."""
    tin, ck, capa, capb, vthf, outa, outb = (waves[name] for name in SIGNALS)
    tin_rise = measure.edges(time, tin, vdd)
    if len(tin_rise) != 1:
        raise measure.MeasureError(f"the free run needs one tin rise, found {len(tin_rise)}")
    start = float(tin_rise[0])
    ck_rises = measure.edges(time, ck, vdd)
    ck_rises = ck_rises[ck_rises > start]
    ck_falls = measure.edges(time, ck, vdd, rising=False)
    ck_falls = ck_falls[ck_falls > start]
    if len(ck_rises) < FREE_RISES:
        raise measure.MeasureError(f"{len(ck_rises)} ck rises in the free run, need {FREE_RISES}")
    period = float((ck_rises[-1] - ck_rises[0]) / (len(ck_rises) - 1))

    # Delays from each crossing after the first swap
    first_fall = first_after(ck_falls, start)
    last_edge = float(ck_rises[-1])
    fire_a = measure.edges(time, outa, vdd)
    fire_b = measure.edges(time, outb, vdd)
    comp_delays, latch_delays = [], []
    for ramp, fires, flips in ((capa, fire_a, ck_falls), (capb, fire_b, ck_rises)):
        for cross in rising_crossings(time, ramp, vthf):
            if not first_fall < cross < last_edge:
                continue
            fire = first_after(fires, cross)
            flip = first_after(flips, fire)
            comp_delays.append(fire - cross)
            latch_delays.append(flip - fire)
    if len(comp_delays) < 4:
        raise measure.MeasureError(f"{len(comp_delays)} timed crossings in the free run, need 4")

    # Leave out A's first ramp, which starts from a capacitor emptied by the reset
    half_a, half_b = half_periods(ck_rises, ck_falls, first_fall)

    # Slope of each capacitor's first ramp after a swap, over 20 to 80% of the threshold
    threshold = float(np.mean(vthf[(time > first_fall) & (time < last_edge)]))
    cross_b = first_after(rising_crossings(time, capb, vthf), first_fall)
    rise_after = first_after(ck_rises, first_fall)
    cross_a = first_after(rising_crossings(time, capa, vthf), rise_after)
    slopes = [fitted_slope(time, capb, first_fall, cross_b, 0.2 * threshold, 0.8 * threshold),
              fitted_slope(time, capa, rise_after, cross_a, 0.2 * threshold, 0.8 * threshold)]
    return {
        "start": start,
        "period": period,
        "half_a": float(np.mean(half_a)),
        "half_b": float(np.mean(half_b)),
        "first_half_b": float(half_b[0]),
        "slope": float(np.mean(slopes)),
        "threshold": threshold,
        "comp_delay": float(np.mean(comp_delays)),
        "latch_delay": float(np.mean(latch_delays)),
        "first_fall": first_fall - start,
        "ramp": cross_b - first_fall,
    }


def plan(timing):
    """Segments of the second run, each from a reset: restart stops and a deferred stop.

    Every stop falls in capacitor B's first ramp, at a time measured from the swap
    that starts it (the first ck fall) in the free run. The early stops fall while
    the new capacitor's reset switch is still releasing.
    """
    ramp = timing["ramp"]
    stops = list(EARLY_STOPS) + [fraction * ramp for fraction in RESTART_FRACTIONS]

    # The current stops up to about half a nanosecond after tin falls at the slow corners, so the
    # last stop leads the crossing by a comparator delay and a margin to stay a plain hold. The
    # margin also keeps the held level about 35 mV under the threshold, because a comparator held
    # within about 20 mV of it creeps towards firing and fires early at the restart.
    stops.append(ramp - timing["comp_delay"] - LAST_STOP_MARGIN)
    kinds = [("restart", stop) for stop in stops] + [("deferred", ramp + 0.5 * timing["comp_delay"])]
    segments = []
    base = 0.0
    for kind, stop in kinds:
        rise = base + RESET_WIDTH + RESET_TO_PULSE
        fall = rise + timing["first_fall"] + stop
        restart = fall + HOLD
        remaining = max(ramp - stop, 0.0)
        end = restart + remaining + timing["comp_delay"] + timing["latch_delay"] + TAIL
        segments.append({"kind": kind, "base": base, "rise": rise, "fall": fall, "restart": restart, "end": end})
        base = end + GAP
    return segments


def plan_sources(segments, vdd_token="{vdd}"):
    """The rst and tin PWL points of the planned segments."""
    rst = [(0, vdd_token)]
    tin = [(0, 0)]
    for segment in segments:
        if segment["base"] > 0:
            rst += [(segment["base"], 0), (segment["base"] + EDGE, vdd_token)]
        rst += [(segment["base"] + RESET_WIDTH, vdd_token), (segment["base"] + RESET_WIDTH + EDGE, 0)]
        for start, stop in ((segment["rise"], segment["fall"]), (segment["restart"], segment["end"])):
            tin += [(start, 0), (start + EDGE, vdd_token), (stop, vdd_token), (stop + EDGE, 0)]
    return rst, tin


def segment_figures(time, waves, vdd, segments, timing):
    """Restart error against residue, the restart gate, the stop delay and the droop rate.

    Each restart error is the time that the stop and hold add to capacitor B's half period,
    against B's first half period of the free run, which follows the same reset. The residue
    is read on the model's own ramp, which starts at each ck edge from one level for both
    capacitors, so that the model restarts where the transistors did. The stop delay is
    read on the transistors' own ramp, so that the model defers the same crossings.
    """
    tin, ck, capb, outb = (waves[name] for name in ("tin", "ck", "capb", "outb"))
    tin_rises = measure.edges(time, tin, vdd)
    tin_falls = measure.edges(time, tin, vdd, rising=False)
    ck_rises = measure.edges(time, ck, vdd)
    ck_falls = measure.edges(time, ck, vdd, rising=False)
    crossings = rising_crossings(time, capb, waves["vthf"])
    fires = measure.edges(time, outb, vdd)
    if len(tin_rises) != 2 * len(segments) or len(tin_falls) != 2 * len(segments):
        raise measure.MeasureError(f"{len(tin_rises)} tin rises and {len(tin_falls)} falls for "
                                   f"{2 * len(segments)} pulses")
    slope, threshold = timing["slope"], timing["threshold"]
    half = (timing["half_a"] + timing["half_b"]) / 2
    start = threshold - slope * (half - timing["comp_delay"] - timing["latch_delay"])

    holds = []
    gate = None
    for index, segment in enumerate(segments, start=1):
        rise, stop = tin_rises[2 * index - 2], tin_falls[2 * index - 2]
        restart, end = tin_rises[2 * index - 1], tin_falls[2 * index - 1]
        swap = first_after(ck_falls, rise, before=stop)
        if np.any((ck_rises > swap) & (ck_rises < stop)):
            raise measure.MeasureError(f"segment {index} flipped before its stop")
        if segment["kind"] == "deferred":
            fire = first_after(fires, swap)
            if not stop < fire < restart:
                raise measure.MeasureError(f"segment {index}: the comparator did not fire in the hold")
            gate = first_after(ck_rises, restart, before=end) - restart - timing["latch_delay"]
            continue
        if np.any((crossings > swap) & (crossings < restart)):
            raise measure.MeasureError(f"segment {index} crossed before its restart")
        flip = first_after(ck_rises, restart, before=end)
        settled = float(np.interp(stop + DROOP_SETTLE, time, capb))
        held = float(np.interp(restart - READ_LEAD, time, capb))
        droop = (settled - held) / (restart - READ_LEAD - stop - DROOP_SETTLE)
        holds.append((swap, stop, restart, flip, settled, droop))
    if gate is None or len(holds) < 5:
        raise measure.MeasureError("the second run lacks a deferred stop or five restarts")

    # Time the end of the current from where B's free ramp reaches the held level
    delays = [swap + timing["ramp"] - (threshold - settled) / slope - stop for swap, stop, _, _, settled, _ in holds
              if STOP_WINDOW[0] < settled / threshold < STOP_WINDOW[1]]
    if not delays:
        raise measure.MeasureError("the second run has no stop in the middle of a ramp")
    stop_delay = float(np.median(delays))

    # Leave out the droop over the hold, because the model adds it by itself
    residues, errors = [], []
    for swap, stop, restart, flip, _, droop in holds:
        hold = restart - stop
        residues.append(start + slope * (stop + stop_delay - swap) - droop * hold)
        errors.append((flip - swap) - hold - timing["first_half_b"] - droop * hold / slope)
    order = np.argsort(residues)
    return {
        "residues": [residues[i] for i in order],
        "errors": [errors[i] for i in order],
        "restart_gate": float(gate),
        "stop_delay": stop_delay,
        "droop": float(max((hold[5] for hold in holds), key=abs)),
    }


# ngspice output

def read_waves(path):
    time, columns = measure.read_wrdata(path, len(SIGNALS), rows=10)
    return time, dict(zip(SIGNALS, columns))


NOISE_NAMES = ("balance_v", "balance_out_v", "comparator_gain", "comparator_output_v", "reset_noise_v")
NOISE_LINE = re.compile(r"^\s*(" + "|".join(NOISE_NAMES) + r")\s*=\s*(\S+)\s*$")
BALANCE_LIMIT = 0.01


def noise_figures(log_text):
    """Input-referred comparator noise and reset noise (V rms) from the noise deck's log."""
    found = {}
    for line in log_text.splitlines():
        match = NOISE_LINE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BlockError(f"cannot read the noise line {line.strip()!r}") from None
    missing = [name for name in NOISE_NAMES if name not in found]
    if missing:
        raise BlockError("the noise run lacks " + ", ".join(missing))
    if abs(found["balance_out_v"]) > BALANCE_LIMIT:
        raise BlockError(f"the comparator is off balance by {found['balance_out_v']:.3g} V at its noise point")
    if not found["comparator_gain"] > 1 or not found["comparator_output_v"] > 0 or not found["reset_noise_v"] > 0:
        raise BlockError(f"the noise run gave unusable figures: {found}")
    return {
        "comp_noise": found["comparator_output_v"] / found["comparator_gain"],
        "comp_gain": found["comparator_gain"],
        "ktc_noise": found["reset_noise_v"],
        "balance": found["balance_v"],
    }


# Runs

def stage_deck(env, run_dir, name, rst, tin, stop):
    template = (DECKS / "stage.sp").read_text()
    deck = fill(template, {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "root": ROOT,
                           "rst_pwl": pwl(rst), "tin_pwl": pwl(tin), "stop": f"{stop:.9g}",
                           "data": f"{name}.txt"})
    path = run_dir / f"{name}.sp"
    path.write_text(deck)
    return path


def comparator_nodes(netlist_text):
    """The last preamp's outputs of comparator A, named as the extracted or the schematic slice names them."""
    if re.search(r"\bxcmpa_p4\b", netlist_text):
        return "xdut.xcmpa_p4", "xdut.xcmpa_n4"
    return "xdut.xcmpa.p4", "xdut.xcmpa.n4"


def measure_stage(env, run_dir, report=print):
    """Run the free and the stopped stage runs; return the stage's parameters in SI units and the CPU time."""
    free_rst = [(0, "{vdd}"), (RESET_WIDTH, "{vdd}"), (RESET_WIDTH + EDGE, 0)]
    free_tin = [(0, 0), (FREE_START, 0), (FREE_START + EDGE, "{vdd}")]
    deck = stage_deck(env, run_dir, "stage_free", free_rst, free_tin, FREE_RUN)
    cpu_free, _ = simulate(deck, run_dir)
    vdd = float(env["SIGNOFF_VDD"])
    time, waves = read_waves(run_dir / "stage_free.txt")
    timing = free_run_timing(time, waves, vdd)
    report(f"blocks: free stage run took {cpu_free:.1f} s of CPU, period {timing['period'] * 1e9:.4f} ns")

    segments = plan(timing)
    rst, tin = plan_sources(segments)
    deck = stage_deck(env, run_dir, "stage_stops", rst, tin, segments[-1]["end"] + GAP)
    cpu_stops, _ = simulate(deck, run_dir)
    time, waves = read_waves(run_dir / "stage_stops.txt")
    figures = segment_figures(time, waves, vdd, segments, timing)
    report(f"blocks: stopped stage run took {cpu_stops:.1f} s of CPU")
    return {**timing, **figures}, cpu_free + cpu_stops


def measure_noise(env, run_dir, report=print):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    positive, negative = comparator_nodes(netlist)
    template = (DECKS / "noise.sp").read_text()
    deck = run_dir / "noise.sp"
    deck.write_text(fill(template, {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"],
                                    "p4": positive, "n4": negative}))
    cpu, log = simulate(deck, run_dir)
    report(f"blocks: noise run took {cpu:.1f} s of CPU")
    return noise_figures(log), cpu


def parameters(stage, noise=None):
    """Model parameters (the file's units) from the stage figures and, if given, the noise figures."""
    values = {
        "period_ns": (stage["half_a"] + stage["half_b"]) * 1e9,
        "half_difference_ns": (stage["half_a"] - stage["half_b"]) * 1e9,
        "slope_mv_ns": stage["slope"] * 1e3 * 1e-9,
        "threshold_mv": stage["threshold"] * 1e3,
        "comp_delay_ns": stage["comp_delay"] * 1e9,
        "latch_delay_ns": stage["latch_delay"] * 1e9,
        "restart_gate_ns": stage["restart_gate"] * 1e9,
        "stop_delay_ns": stage["stop_delay"] * 1e9,
        "restart_points": len(stage["residues"]),
    }
    for index, (residue, error) in enumerate(zip(stage["residues"], stage["errors"]), start=1):
        values[f"restart_residue_mv_{index}"] = residue * 1e3
        values[f"restart_error_ps_{index}"] = error * 1e12
    values["droop_uv_ns"] = stage["droop"] * 1e6 * 1e-9
    values["ktc_noise_uv"] = noise["ktc_noise"] * 1e6 if noise else 0.0
    values["comp_noise_uv"] = noise["comp_noise"] * 1e6 if noise else 0.0
    return values

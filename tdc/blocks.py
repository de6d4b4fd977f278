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
RESET_TO_PULSE = 10e-9
FREE_RUN = 160e-9
FREE_RISES = 4
FREE_HALVES = 3
TAIL_STOP = 5e-9
TAIL_HOLD = 6e-9
TAIL_FIT_LEAD = 1.5e-9
TAIL_FIT_SPAN = 1.5e-9
TAIL_WINDOW = (0.1, 0.8)
HOLD = 30e-9
DROOP_SETTLE = 10e-9
READ_LEAD = 0.5e-9
TAIL = 3e-9
GAP = 3e-9
STOP_WINDOW = (0.2, 0.8)
RESIDUE_FRACTIONS = (0.15, 0.45, 0.75)
SWAP_STOPS = (0.0, 0.2e-9, 0.4e-9, 0.8e-9)
THRESHOLD_STOPS = (3e-3, 6e-3, 10e-3, 15e-3, 20e-3, 30e-3)
SWAP_TOLERANCE = 0.2e-9
SWAP_RISE = 2e-3
PROBE_WINDOW = (0.2, 0.8)
SWAP_MERGE = 10e-12
STOP_DELAY_TOLERANCE = 50e-12
GATE_TOLERANCE = 50e-12
LEVEL_TOLERANCE = 4e-3
ARM = 0.05
TRIGGER_BACKSTOP = 0.5e-9
TRIGGER_GRID = 25e-12
TRIGGER_GRID_POINTS = 16
FIRE_READ_LEAD = 0.3e-9
IDLE_TRIGGER = -1.0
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


def fitted_line(time, ramp, start, stop, low, high):
    """Least-squares slope (V/s) and intercept (V) of ramp between the levels low and high inside start..stop."""
    inside = (time >= start) & (time <= stop) & (ramp >= low) & (ramp <= high)
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError(f"too few ramp points between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    slope, intercept = np.polyfit(time[inside], ramp[inside], 1)
    if slope <= 0:
        raise measure.MeasureError("the ramp does not rise")
    return float(slope), float(intercept)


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


def tail_stop_delay(time, capa, rise, fall, threshold):
    """Time from tin's fall to the current's stop, where A's first ramp meets its held level."""
    held = float(np.interp(fall + TAIL_HOLD - READ_LEAD, time, capa))
    if not TAIL_WINDOW[0] < held / threshold < TAIL_WINDOW[1]:
        raise measure.MeasureError(f"the free run's stop held A at {held * 1e3:.1f} mV, outside "
                                   f"{TAIL_WINDOW[0]:g} to {TAIL_WINDOW[1]:g} of the threshold")
    return ramp_stop_delay(time, capa, rise + TAIL_FIT_LEAD, fall, held)


def ramp_stop_delay(time, ramp, begin, fall, held):
    """Time from tin's fall to where the ramp's own line over begin..fall meets the held level."""
    slope, intercept = fitted_line(time, ramp, max(begin, fall - TAIL_FIT_SPAN), fall, 0.0, held)
    return (held - intercept) / slope - fall


def ramp_start(time, ramp, after, before, held):
    """Where the ramp leaves held after `after`, from its first rise SWAP_RISE above it at the local rate."""
    inside = np.flatnonzero((time > after) & (time < before) & (ramp > held + SWAP_RISE))
    if len(inside) == 0 or inside[0] == 0:
        raise measure.MeasureError(f"the ramp does not leave {held * 1e3:.1f} mV between {after * 1e9:.3f} and "
                                   f"{before * 1e9:.3f} ns")
    index = inside[0]
    rate = (ramp[index] - ramp[index - 1]) / (time[index] - time[index - 1])
    moment = time[index - 1] + (held + SWAP_RISE - ramp[index - 1]) / rate
    return float(moment - SWAP_RISE / rate)


def free_run_timing(time, waves, vdd):
    """Period, half periods, slope, threshold, delays and the timing of the free run after a reset.

    The deck stops A's first ramp after TAIL_STOP from one reset, which gives a first
    reading of the stop delay for the plan, then resets the stage and runs it free.
    """
    tin, ck, capa, capb, vthf, outa, outb = (waves[name] for name in SIGNALS)
    tin_rises = measure.edges(time, tin, vdd)
    tin_falls = measure.edges(time, tin, vdd, rising=False)
    if len(tin_rises) != 2 or len(tin_falls) != 2:
        raise measure.MeasureError(f"the free run needs two tin pulses, found {len(tin_rises)} rises "
                                   f"and {len(tin_falls)} falls")
    start, end = float(tin_rises[1]), float(tin_falls[1])
    ck_rises = measure.edges(time, ck, vdd)
    ck_rises = ck_rises[(ck_rises > start) & (ck_rises < end)]
    ck_falls = measure.edges(time, ck, vdd, rising=False)
    ck_falls = ck_falls[(ck_falls > start) & (ck_falls < end)]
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

    # Leave out A's first ramp, which starts from the level that the reset leaves
    half_a, half_b = half_periods(ck_rises, ck_falls, first_fall)

    # Time A's first crossing and firing, from which the stops around the first swap are placed
    cross_a = first_after(rising_crossings(time, capa, vthf), start, before=first_fall)
    first_fire = first_after(fire_a, start, before=first_fall)

    # Fit each capacitor's first ramp after a swap over 20 to 80% of the threshold, and take tl, the
    # running time from the comparator's output to where the ramp leaves the held level. The fitted
    # line is not extrapolated back to the held level, because the steering node's parked charge
    # steps the new capacitor by about 60 mV as its ramp starts, which puts the line's start
    # before the firing.
    threshold = float(np.mean(vthf[(time > first_fall) & (time < last_edge)]))
    cross_b = first_after(rising_crossings(time, capb, vthf), first_fall)
    rise_after = first_after(ck_rises, first_fall)
    cross_next = first_after(rising_crossings(time, capa, vthf), rise_after)
    fire_b_first = first_after(fire_b, cross_b)
    slopes, swap_delays = [], []
    for ramp, fire, begin, cross in ((capb, first_fire, first_fall, cross_b), (capa, fire_b_first, rise_after, cross_next)):
        slope, _ = fitted_line(time, ramp, begin, cross, 0.2 * threshold, 0.8 * threshold)
        held = float(np.interp(fire, time, ramp))
        slopes.append(slope)
        swap_delays.append(ramp_start(time, ramp, fire, cross, held) - fire)

    # Read the level that the reset leaves on A just before the pulse
    before = (time > start - 2e-9) & (time < start - READ_LEAD)
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError("too few points on A before the free run's pulse")
    stop_estimate = tail_stop_delay(time, capa, float(tin_rises[0]), float(tin_falls[0]), threshold)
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
        "swap_delay": float(np.mean(swap_delays)),
        "first_fall": first_fall - start,
        "first_cross": cross_a - start,
        "first_fire": first_fire - start,
        "ramp": cross_b - first_fall,
        "reset_level": float(np.mean(capa[before])),
        "stop_estimate": stop_estimate,
    }


def plan(timing):
    """Segments of the stopped run, each from a reset, with tin's fall timed from the free run.

    A reference segment runs through B's first half period unstopped. The stops around
    the first swap fall so that the current stops a time u after comparator A fires (0,
    half the swap delay tl and tl, and half the stop delay s, which tells whether the
    latch inputs close at tin's fall or at the current's stop) or a time x after the
    swap. The other stops fall in B's first ramp: at fractions of it, and as B reaches a
    trigger level under vthf, so that it holds set levels under the threshold. The
    deferred stop ends the current halfway between A's crossing and its firing.
    """
    ramp, stop_delay, slope = timing["ramp"], timing["stop_estimate"], timing["slope"]
    flip = timing["comp_delay"] + stop_delay + timing["latch_delay"]
    fire_stops = sorted({0.0, stop_delay / 2, timing["swap_delay"] / 2, timing["swap_delay"]})
    kinds = [("reference", timing["first_fall"] + timing["first_half_b"] + flip, 0.0)]
    kinds += [("fire", timing["first_fire"] + lead - stop_delay, lead) for lead in fire_stops]
    kinds += [("swap", timing["first_fall"] + lead - stop_delay, lead) for lead in SWAP_STOPS]
    kinds += [("residue", timing["first_fall"] + fraction * ramp, fraction) for fraction in RESIDUE_FRACTIONS]
    kinds += [("threshold", timing["first_fall"] + ramp - under / slope - stop_delay, under)
              for under in THRESHOLD_STOPS]
    kinds.append(("deferred", timing["first_cross"] + timing["comp_delay"] / 2 - stop_delay, 0.0))

    # Leave room after the restart for a deferred flip and the rest of B's ramp
    segments = []
    base = 0.0
    for kind, into, target in kinds:
        if into <= EDGE:
            raise measure.MeasureError(f"a {kind} stop falls {into * 1e9:.3f} ns after tin rises")
        rise = base + RESET_WIDTH + RESET_TO_PULSE
        segment = {"kind": kind, "target": target, "base": base, "rise": rise, "fall": rise + into,
                   "restart": None, "trigger": None}
        if kind == "threshold":
            segment["trigger"] = under_trigger(target, slope, stop_delay)
            segment["fall"] += TRIGGER_BACKSTOP
        if kind == "reference":
            segment["end"] = segment["fall"]
        else:
            segment["restart"] = segment["fall"] + HOLD
            remaining = flip
            if kind != "deferred":
                remaining += max(timing["first_fall"] + timing["first_half_b"] - into, 0.0)
            segment["end"] = segment["restart"] + remaining + TAIL
        segments.append(segment)
        base = segment["end"] + GAP
    return segments


def under_trigger(under, slope, stop_delay):
    """How far under vthf B must be when tin falls to hold `under` once the current stops."""
    return under + slope * stop_delay


def plan_sources(segments, vdd_token="{vdd}"):
    """The rst, tin and trigger PWL points of the planned segments."""
    rst = [(0, vdd_token)]
    tin = [(0, 0)]
    trigger = [(0, IDLE_TRIGGER)]
    for segment in segments:
        if segment["base"] > 0:
            rst += [(segment["base"], 0), (segment["base"] + EDGE, vdd_token)]
        rst += [(segment["base"] + RESET_WIDTH, vdd_token), (segment["base"] + RESET_WIDTH + EDGE, 0)]
        pulses = [(segment["rise"], segment["fall"])]
        if segment["restart"] is not None:
            pulses.append((segment["restart"], segment["end"]))
        for start, stop in pulses:
            tin += [(start, 0), (start + EDGE, vdd_token), (stop, vdd_token), (stop + EDGE, 0)]
        if segment["trigger"] is not None:
            trigger += [(segment["rise"], IDLE_TRIGGER), (segment["rise"] + EDGE, segment["trigger"])]

            # Set breakpoints around the planned crossing, because ngspice otherwise steps up to
            # 150 ps across the triggered fall, which moved one stop at ff_hot by 4 mV
            expected = segment["fall"] - TRIGGER_BACKSTOP
            for index in range(-TRIGGER_GRID_POINTS, TRIGGER_GRID_POINTS + 1):
                moment = expected + index * TRIGGER_GRID
                if segment["rise"] + EDGE < moment < segment["fall"] + EDGE:
                    trigger.append((moment, segment["trigger"]))
            trigger += [(segment["fall"] + EDGE, segment["trigger"]), (segment["fall"] + 2 * EDGE, IDLE_TRIGGER)]
    return rst, tin, trigger


def free_sources(vdd_token="{vdd}"):
    """rst and tin of the free run: a short stop of A's first ramp, then a long pulse, each from a reset.

    The stop comes first, so that the long pulse follows a reset after activity, as every
    segment of the stopped run does. The threshold's filter is still settling from the
    operating point at the first pulse, which would move the first crossings by tens of
    picoseconds against the stopped run's.
    """
    tail_rise = RESET_WIDTH + RESET_TO_PULSE
    reset = tail_rise + TAIL_STOP + TAIL_HOLD
    rise = reset + RESET_WIDTH + RESET_TO_PULSE
    fall = rise + FREE_RUN
    rst = [(0, vdd_token), (RESET_WIDTH, vdd_token), (RESET_WIDTH + EDGE, 0), (reset, 0), (reset + EDGE, vdd_token),
           (reset + RESET_WIDTH, vdd_token), (reset + RESET_WIDTH + EDGE, 0)]
    tin = [(0, 0)]
    for start, stop in ((tail_rise, tail_rise + TAIL_STOP), (rise, fall)):
        tin += [(start, 0), (start + EDGE, vdd_token), (stop, vdd_token), (stop + EDGE, 0)]
    return rst, tin, [(0, IDLE_TRIGGER)], fall + EDGE + GAP


def reference_half(pulse, time, waves, edges):
    """B's first half period, ramp and crossing level in the unstopped reference segment."""
    rise, _, _, end = pulse
    swap = first_after(edges["ck_falls"], rise, before=end)
    flip = first_after(edges["ck_rises"], swap, before=end)
    cross = first_after(edges["crossings_b"], swap, before=flip)
    return {"first_half_b": flip - swap, "ramp": cross - swap,
            "threshold_b": float(np.interp(cross, time, waves["vthf"]))}


def segment_outcome(index, segment, time, waves, vdd, edges, timing):
    """Edges and levels of one stopped segment, each checked against what its kind allows."""
    rise, stop, restart, end = edges["pulses"][index]
    swap = first_after(edges["ck_falls"], rise, before=end)
    fire = first_after(edges["fires_a"], rise, before=end)
    name = f"segment {index + 1} ({segment['kind']})"
    outcome = {"kind": segment["kind"], "target": segment["target"], "rise": rise, "stop": stop, "restart": restart,
               "swap": swap, "fire": fire}
    if swap > restart:
        if not stop < fire < restart:
            raise measure.MeasureError(f"{name}: A's flip waited for the restart but A fired at "
                                       f"{(fire - stop) * 1e9:.3f} ns from the stop")
        outcome["deferred"] = True
        outcome["gate"] = swap - restart - timing["latch_delay"]
        return outcome
    if segment["kind"] == "deferred":
        raise measure.MeasureError(f"{name}: A's flip came {(swap - stop) * 1e9:.3f} ns after the stop, "
                                   "not after the restart")
    if np.any((edges["ck_rises"] > swap) & (edges["ck_rises"] < restart)):
        raise measure.MeasureError(f"{name}: B flipped before the restart")
    if np.any((edges["crossings_b"] > swap) & (edges["crossings_b"] < restart)):
        raise measure.MeasureError(f"{name}: B crossed the threshold before the restart")
    flip = first_after(edges["ck_rises"], restart, before=end)
    settled = float(np.interp(max(stop, swap) + DROOP_SETTLE, time, waves["capb"]))
    held = float(np.interp(restart - READ_LEAD, time, waves["capb"]))

    # Read the level under the threshold before a comparator that fires in the hold kicks it
    fired = edges["fires_b"][(edges["fires_b"] > stop) & (edges["fires_b"] < restart)]
    read = restart - READ_LEAD
    if len(fired):
        read = max(min(read, float(fired[0]) - FIRE_READ_LEAD), stop + timing["stop_estimate"] + FIRE_READ_LEAD)
    under = float(np.interp(read, time, waves["vthf"]) - np.interp(read, time, waves["capb"]))
    outcome.update({
        "deferred": False,
        "flip": flip,
        "settled": settled,
        "under": under,
        "droop": (settled - held) / (restart - READ_LEAD - max(stop, swap) - DROOP_SETTLE),
        "fired_in_hold": bool(len(fired)),
    })
    return outcome


def latch_close_at_stop(outcomes, stop_delay):
    """1 if a comparator that fires between tin's fall and the current's stop still flips the latch, 0 if it waits.

    Only stops whose comparator fires between a fifth and four fifths of that time count,
    so that neither edge's race decides.
    """
    found = set()
    for outcome in outcomes:
        lead = outcome["fire"] - outcome["stop"]
        if outcome["kind"] == "fire" and PROBE_WINDOW[0] * stop_delay < lead < PROBE_WINDOW[1] * stop_delay:
            found.add(0 if outcome["deferred"] else 1)
    if not found:
        raise measure.MeasureError("no stop fired its comparator between tin's fall and the current's stop")
    if len(found) > 1:
        raise measure.MeasureError("comparators that fired between tin's fall and the current's stop "
                                   "both flipped and waited")
    return found.pop()


def merged_curve(points):
    """Points sorted by their first value, with points closer than SWAP_MERGE averaged."""
    merged = []
    for moment, error in sorted(points):
        if merged and moment - merged[-1][0][-1] < SWAP_MERGE:
            merged[-1][0].append(moment)
            merged[-1][1].append(error)
        else:
            merged.append(([moment], [error]))
    return [float(np.mean(moments)) for moments, _ in merged], [float(np.mean(errors)) for _, errors in merged]


def segment_figures(time, waves, vdd, segments, timing):
    """Restart error against residue and against the time since a swap, the gate, the stop delay and droop.

    Each restart error is the time that the stop and hold add to capacitor B's half period,
    against B's first half period in the reference segment, which follows the same reset and
    sees the threshold settled as far as the other segments do. The residue
    is read on the model's own ramp, which starts at each ck edge from one level for both
    capacitors, so that the model restarts where the transistors did. The stop delay is
    read on the transistors' own ramp, so that the model defers the same crossings. Near a
    swap the error is kept against x, the time from the swap to the current's stop, less
    the x that the model gains by itself when the flip completes in the hold (x < 0).
    """
    tin_rises = measure.edges(time, waves["tin"], vdd)
    tin_falls = measure.edges(time, waves["tin"], vdd, rising=False)
    count = sum(1 if segment["restart"] is None else 2 for segment in segments)
    if len(tin_rises) != count or len(tin_falls) != count:
        raise measure.MeasureError(f"{len(tin_rises)} tin rises and {len(tin_falls)} falls for {count} pulses")
    edges = {
        "pulses": [],
        "ck_rises": measure.edges(time, waves["ck"], vdd),
        "ck_falls": measure.edges(time, waves["ck"], vdd, rising=False),
        "fires_a": measure.edges(time, waves["outa"], vdd),
        "fires_b": measure.edges(time, waves["outb"], vdd),
        "crossings_b": rising_crossings(time, waves["capb"], waves["vthf"]),
    }
    pulse = 0
    for segment in segments:
        if segment["restart"] is None:
            edges["pulses"].append((tin_rises[pulse], tin_falls[pulse], None, tin_falls[pulse]))
            pulse += 1
        else:
            edges["pulses"].append((tin_rises[pulse], tin_falls[pulse], tin_rises[pulse + 1], tin_falls[pulse + 1]))
            pulse += 2
    kinds = [segment["kind"] for segment in segments]
    if kinds.count("reference") != 1:
        raise measure.MeasureError(f"{kinds.count('reference')} reference segments, expected 1")
    reference = reference_half(edges["pulses"][kinds.index("reference")], time, waves, edges)
    timing = {**timing, **reference}
    outcomes = [segment_outcome(index, segment, time, waves, vdd, edges, timing)
                for index, segment in enumerate(segments) if segment["kind"] != "reference"]
    slope, threshold = timing["slope"], timing["threshold"]
    half = (timing["half_a"] + timing["half_b"]) / 2
    start = threshold - slope * (half - timing["comp_delay"] - timing["latch_delay"])

    # Time the end of the current where B's own line before the stop meets the held level. The
    # line from the threshold crossing at the mean slope of A and B is not used, because B's slope
    # differs from the mean by the half-period mismatch, which over a 5 ns ramp moves the reading
    # by about 0.1 ns. A stop too soon after the swap is left out, because the ramp's start is
    # still steeper there.
    delays = [ramp_stop_delay(time, waves["capb"], outcome["swap"] + TAIL_FIT_LEAD, outcome["stop"], outcome["settled"])
              for outcome in outcomes if outcome["kind"] == "residue"
              and outcome["stop"] - outcome["swap"] >= TAIL_FIT_LEAD + TAIL_FIT_SPAN
              and STOP_WINDOW[0] < outcome["settled"] / threshold < STOP_WINDOW[1]]
    if not delays:
        raise measure.MeasureError("the stopped run has no stop in the middle of a ramp")
    stop_delay = float(np.median(delays))
    if abs(stop_delay - timing["stop_estimate"]) > STOP_DELAY_TOLERANCE:
        raise measure.MeasureError(f"the stop delay is {stop_delay * 1e9:.3f} ns in the stopped run and "
                                   f"{timing['stop_estimate'] * 1e9:.3f} ns in the free run")

    # Take the gate from the deferred stop and hold every other deferred flip to it
    gates = [outcome["gate"] for outcome in outcomes if outcome["kind"] == "deferred"]
    if len(gates) != 1:
        raise measure.MeasureError(f"{len(gates)} deferred stops, expected 1")
    for outcome in outcomes:
        if outcome["deferred"] and abs(outcome["gate"] - gates[0]) > GATE_TOLERANCE:
            raise measure.MeasureError(f"a {outcome['kind']} stop's deferred flip waited "
                                       f"{outcome['gate'] * 1e9:.3f} ns against {gates[0] * 1e9:.3f} ns")
    close_at_stop = latch_close_at_stop(outcomes, stop_delay)

    # Leave out the droop over the hold, because the model adds it by itself
    residues, errors, swap_points = [], [], []
    for outcome in outcomes:
        if outcome["deferred"]:
            continue
        hold = outcome["restart"] - outcome["stop"]
        error = (outcome["flip"] - outcome["swap"]) - hold - timing["first_half_b"] - outcome["droop"] * hold / slope
        since = outcome["stop"] + stop_delay - outcome["swap"]
        outcome["since_swap"] = since
        outcome["error"] = error
        if outcome["kind"] in ("fire", "swap"):
            if outcome["kind"] == "swap" and abs(since - outcome["target"]) > SWAP_TOLERANCE:
                raise measure.MeasureError(f"a stop planned {outcome['target'] * 1e9:.2f} ns after its swap came "
                                           f"{since * 1e9:.3f} ns after it")
            swap_points.append((since, error - min(since, 0.0)))
            continue
        if outcome["kind"] == "threshold" and abs(outcome["under"] - outcome["target"]) > LEVEL_TOLERANCE:
            raise measure.MeasureError(f"a stop planned {outcome['target'] * 1e3:.0f} mV under the threshold "
                                       f"held {outcome['under'] * 1e3:.1f} mV under")
        residues.append(start + slope * since - outcome["droop"] * hold)
        errors.append(error)
    if len(residues) != len(RESIDUE_FRACTIONS) + len(THRESHOLD_STOPS) or not swap_points:
        raise measure.MeasureError("the stopped run lacks restarts against residue or against a swap")
    order = np.argsort(residues)
    swap_times, swap_errors = merged_curve(swap_points)
    return {
        "residues": [residues[i] for i in order],
        "errors": [errors[i] for i in order],
        "swap_times": swap_times,
        "swap_errors": swap_errors,
        "restart_gate": float(gates[0]),
        "stop_delay": stop_delay,
        "latch_close_at_stop": close_at_stop,
        "droop": worst_droop([outcome["droop"] for outcome in outcomes if outcome["kind"] == "residue"]),
        "outcomes": outcomes,
    }


def worst_droop(droops):
    """The droop rate of largest magnitude, with its sign."""
    if not droops:
        raise measure.MeasureError("no hold to read the droop from")
    return float(max(droops, key=abs))


def outcome_lines(outcomes):
    """One line a stop for the run's log."""
    lines = []
    for outcome in outcomes:
        scale, unit = {"threshold": (1e3, "mV under"), "residue": (1.0, "of the ramp")}.get(outcome["kind"], (1e9, "ns"))
        target = outcome["target"] * scale
        text = f"{outcome['kind']} {target:.3g} {unit}: "
        if outcome["deferred"]:
            text += f"deferred, gate {outcome['gate'] * 1e9:.3f} ns"
        else:
            text += (f"x {outcome['since_swap'] * 1e9:.3f} ns, held {outcome['under'] * 1e3:.1f} mV under, "
                     f"error {outcome['error'] * 1e12:.0f} ps" +
                     (", comparator B fired in the hold" if outcome["fired_in_hold"] else ""))
        lines.append(text)
    return lines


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

def stage_deck(env, run_dir, name, rst, tin, trigger, stop):
    template = (DECKS / "stage.sp").read_text()
    deck = fill(template, {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "root": ROOT,
                           "rst_pwl": pwl(rst), "tin_pwl": pwl(tin), "trigger_pwl": pwl(trigger),
                           "stop": f"{stop:.9g}",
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
    free_rst, free_tin, free_trigger, free_stop = free_sources()
    deck = stage_deck(env, run_dir, "stage_free", free_rst, free_tin, free_trigger, free_stop)
    cpu_free, _ = simulate(deck, run_dir)
    vdd = float(env["SIGNOFF_VDD"])
    time, waves = read_waves(run_dir / "stage_free.txt")
    timing = free_run_timing(time, waves, vdd)
    report(f"blocks: free stage run took {cpu_free:.1f} s of CPU, period {timing['period'] * 1e9:.4f} ns, "
           f"swap delay {timing['swap_delay'] * 1e9:.3f} ns, stop delay {timing['stop_estimate'] * 1e9:.3f} ns, "
           f"A left at {timing['reset_level'] * 1e3:.1f} mV after the reset")

    segments = plan(timing)
    rst, tin, trigger = plan_sources(segments)
    deck = stage_deck(env, run_dir, "stage_stops", rst, tin, trigger, segments[-1]["end"] + GAP)
    cpu_stops, _ = simulate(deck, run_dir)
    time, waves = read_waves(run_dir / "stage_stops.txt")
    figures = segment_figures(time, waves, vdd, segments, timing)
    report(f"blocks: stopped stage run of {len(segments)} stops took {cpu_stops:.1f} s of CPU")
    for line in outcome_lines(figures["outcomes"]):
        report(f"blocks: {line}")
    return {**timing, **figures, "cpu_free": cpu_free, "cpu_stops": cpu_stops}, cpu_free + cpu_stops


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
        "reset_level_mv": stage["reset_level"] * 1e3,
        "comp_delay_ns": stage["comp_delay"] * 1e9,
        "latch_delay_ns": stage["latch_delay"] * 1e9,
        "restart_gate_ns": stage["restart_gate"] * 1e9,
        "stop_delay_ns": stage["stop_delay"] * 1e9,
        "latch_close_at_stop": int(stage["latch_close_at_stop"]),
        "restart_points": len(stage["residues"]),
    }
    for index, (residue, error) in enumerate(zip(stage["residues"], stage["errors"]), start=1):
        values[f"restart_residue_mv_{index}"] = residue * 1e3
        values[f"restart_error_ps_{index}"] = error * 1e12
    values["swap_points"] = len(stage["swap_times"])
    for index, (moment, error) in enumerate(zip(stage["swap_times"], stage["swap_errors"]), start=1):
        values[f"swap_time_ns_{index}"] = moment * 1e9
        values[f"swap_error_ps_{index}"] = error * 1e12
    values["droop_uv_ns"] = stage["droop"] * 1e6 * 1e-9
    values["ktc_noise_uv"] = noise["ktc_noise"] * 1e6 if noise else 0.0
    values["comp_noise_uv"] = noise["comp_noise"] * 1e6 if noise else 0.0
    return values

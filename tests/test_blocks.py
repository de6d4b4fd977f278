# Block-run measurement tests
import numpy as np
import pytest

from tdc import blocks, measure

VDD = 1.8
SLOPE = 45e6
THRESHOLD = 0.5
COMP_DELAY = 0.7e-9
LATCH_DELAY = 0.45e-9
RAMP = THRESHOLD / SLOPE
PERIOD = 2 * (RAMP + COMP_DELAY + LATCH_DELAY)
EDGE = 20e-12
STEP = 5e-12
OUT_WIDTH = 0.2e-9
CREEP_FIRE = 1e-9


class Trace:
    """Breakpoints of one waveform; digital steps take EDGE centred on their time."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def to(self, moment, level):
        self.points.append((moment, level))

    def step(self, moment, level):
        self.points += [(moment - EDGE / 2, self.points[-1][1]), (moment + EDGE / 2, level)]

    def sample(self, time):
        moments, levels = zip(*sorted(self.points, key=lambda point: point[0]))
        return np.interp(time, moments, levels)


class Stage:
    """An event model of one stage with known delays, restart errors and latch gating.

    The selected capacitor ramps from vss at the swap, or from the held level when the
    current restarts a stop delay after tin rises, shifted by the restart error: swap_error(x)
    for a stop x after the swap (x < 0 for a flip that completes in the hold) up to 1 ns,
    residue_error(level) beyond. A comparator that fires after the latch inputs close waits
    for the restart gate. A capacitor held within creep of the threshold fires its comparator
    in the hold. B ramps at b_slope times A's slope, and a free swap steps the new capacitor
    to kick as its ramp starts.
    """

    def __init__(self, stop_delay=0.0, gate=0.3e-9, close_at_stop=True, droop=0.0, skew=0.0, reset_level=0.0,
                 swap_error=lambda since: 0.0, residue_error=lambda level: 0.0, creep=0.0, b_slope=1.0, kick=0.0):
        self.slopes, self.kick = (SLOPE, SLOPE * b_slope), kick
        self.stop_delay, self.gate, self.droop, self.reset_level, self.creep = stop_delay, gate, droop, reset_level, creep
        self.close_delay = stop_delay if close_at_stop else 0.0
        self.delay = (COMP_DELAY + skew, COMP_DELAY)
        self.swap_error, self.residue_error = swap_error, residue_error
        self.traces = {name: Trace() for name in blocks.SIGNALS}
        self.traces["vthf"] = Trace(THRESHOLD)
        self.traces["ck"] = Trace(VDD)

    def cap(self, select):
        return self.traces["capa" if select == 0 else "capb"]

    def swap(self, moment, select):
        """Flip the latch at moment away from select; the new capacitor starts from vss."""
        self.cap(select).step(moment + EDGE, 0.0)
        self.traces["outa" if select == 0 else "outb"].step(moment + OUT_WIDTH, 0.0)
        self.traces["ck"].step(moment, 0.0 if select == 0 else VDD)
        self.cap(1 - select).to(moment, 0.0)
        return 1 - select

    def fire(self, moment, select):
        self.traces["outa" if select == 0 else "outb"].step(moment, VDD)

    def run(self, reset, pulses):
        """pulses: (rise, fall, trigger or None) after a reset released at reset."""
        select, level, anchor, last_swap = 0, self.reset_level, None, None
        self.traces["capa"].step(reset, self.reset_level)
        self.traces["capb"].step(reset, 0.0)
        self.traces["ck"].step(reset, VDD)
        held = None
        for rise, fall, trigger in pulses:
            self.traces["tin"].step(rise, VDD)
            start = rise + self.stop_delay
            if held is None:
                anchor = start + self.residue_error(level)
            elif held[0] == "deferred":
                flip = rise + self.gate + LATCH_DELAY
                select = self.swap(flip, select)
                level, anchor, last_swap = 0.0, max(flip, start), flip
            else:
                _, since, level = held
                level -= self.droop * (rise - held_at)
                shift = self.swap_error(since) if since < 1e-9 else self.residue_error(level)
                anchor = start + shift
                if select == 1 and level > THRESHOLD - self.creep:
                    flip = rise + self.gate + LATCH_DELAY
                    anchor = None
            self.cap(select).to(anchor if anchor is not None else rise, level)
            held = None
            while True:
                if anchor is None:
                    select = self.swap(flip, select)
                    level, anchor, last_swap = 0.0, flip, flip
                    self.cap(select).to(anchor, level)
                slope = self.slopes[select]
                cross = anchor + (THRESHOLD - level) / slope
                fire = cross + self.delay[select]
                stop = fall
                if trigger is not None and select == 1:
                    stop = min(fall, anchor + (THRESHOLD - trigger - level) / slope)
                close, current = stop + self.close_delay, stop + self.stop_delay
                if fire < close:
                    flip = fire + LATCH_DELAY
                    self.cap(select).to(min(flip, current), level + slope * (min(flip, current) - anchor))
                    self.fire(fire, select)
                    if flip <= current:
                        select = self.swap(flip, select)
                        level, anchor, last_swap = self.kick, flip + (EDGE if self.kick else 0.0), flip
                        self.cap(select).to(anchor, level)
                        continue
                    self.cap(select).to(flip, level + slope * (current - anchor))
                    select = self.swap(flip, select)
                    held, held_at = ("hold", current - flip, 0.0), current
                    self.cap(select).to(current, 0.0)
                    level = 0.0
                elif cross < current:
                    self.cap(select).to(current, level + slope * (current - anchor))
                    self.fire(fire, select)
                    held = ("deferred",)
                else:
                    level += slope * (current - anchor)
                    self.cap(select).to(current, level)
                    held, held_at = ("hold", 1.0 if last_swap is None else current - last_swap, level), current
                    if select == 1 and level > THRESHOLD - self.creep:
                        self.fire(current + CREEP_FIRE, select)
                self.traces["tin"].step(stop, 0.0)
                break
            if held and held[0] == "hold":
                self.cap(select).to(held_at + 1e-12, held[2])
        return self

    def end(self, moment):
        time = np.arange(0.0, moment, STEP)
        return time, {name: trace.sample(time) for name, trace in self.traces.items()}


def free_record(stage=None):
    """The free run's two pulses, each after its own reset."""
    stage = stage or Stage()
    rst, tin, _, stop = blocks.free_sources(vdd_token=VDD)
    releases = [moment for (moment, level), (_, before) in zip(rst[1:], rst) if level == 0 and before != 0]
    rises = [moment for (moment, level), (_, before) in zip(tin[1:], tin) if level == VDD and before == 0]
    falls = [moment for (moment, level), (_, before) in zip(tin[1:], tin) if level == 0 and before == VDD]
    for release, rise, fall in zip(releases, rises, falls):
        stage.run(release, [(rise, fall, None)])
    return stage.end(stop)


def timing(stage=None):
    time, waves = free_record(stage)
    return blocks.free_run_timing(time, waves, VDD)


def stopped_record(**settings):
    """The stopped run of a stage, planned from the free run of the same stage."""
    found = timing(Stage(**settings))
    segments = blocks.plan(found)
    stage = Stage(**settings)
    for segment in segments:
        pulses = [(segment["rise"], segment["fall"], segment["trigger"])]
        if segment["restart"] is not None:
            pulses.append((segment["restart"], segment["end"], None))
        stage.run(segment["base"] + blocks.RESET_WIDTH, pulses)
    time, waves = stage.end(segments[-1]["end"] + blocks.GAP)
    return time, waves, segments, found


def test_free_run_timing_of_a_known_stage():
    print("a free run with known period, slope, delays, stop delay and reset level")
    found = timing(Stage(stop_delay=0.3e-9, reset_level=-2e-3))
    assert found["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert found["half_a"] == pytest.approx(PERIOD / 2, rel=1e-4)
    assert found["half_b"] == pytest.approx(PERIOD / 2, rel=1e-4)
    assert found["slope"] == pytest.approx(SLOPE, rel=1e-4)
    assert found["threshold"] == pytest.approx(THRESHOLD)
    assert found["comp_delay"] == pytest.approx(COMP_DELAY, abs=2e-12)
    assert found["latch_delay"] == pytest.approx(LATCH_DELAY, abs=2e-12)
    assert found["swap_delay"] == pytest.approx(LATCH_DELAY, abs=3e-12)
    assert found["stop_estimate"] == pytest.approx(0.3e-9, abs=3e-12)
    assert found["reset_level"] == pytest.approx(-2e-3, abs=1e-5)
    first_ramp = (THRESHOLD + 2e-3) / SLOPE
    assert found["first_cross"] == pytest.approx(0.3e-9 + first_ramp, abs=3e-12)
    assert found["first_fire"] == pytest.approx(0.3e-9 + first_ramp + COMP_DELAY, abs=3e-12)
    assert found["first_fall"] == pytest.approx(0.3e-9 + first_ramp + COMP_DELAY + LATCH_DELAY, abs=3e-12)
    assert found["ramp"] == pytest.approx(RAMP, abs=3e-12)


def test_free_run_measures_each_half_period():
    print("comparator A 0.3 ns slower than B makes A's half period 0.3 ns longer, and the other way round")
    for skew in (0.3e-9, -0.3e-9):
        found = timing(Stage(skew=skew))
        assert found["half_a"] == pytest.approx(PERIOD / 2 + skew, abs=2e-12)
        assert found["half_b"] == pytest.approx(PERIOD / 2, abs=2e-12)
        assert found["first_half_b"] == pytest.approx(PERIOD / 2, abs=2e-12)
        assert found["period"] == pytest.approx(PERIOD + skew, abs=2e-12)


def test_half_periods_of_known_edges():
    rises = np.array([20.0, 45.0, 70.0, 95.0]) * 1e-9
    falls = np.array([8.0, 33.0, 58.0, 83.0]) * 1e-9
    half_a, half_b = blocks.half_periods(rises, falls, 8e-9)
    assert half_a == pytest.approx([13e-9, 13e-9, 13e-9])
    assert half_b == pytest.approx([12e-9] * 4)
    half_a, half_b = blocks.half_periods(falls + 13e-9, falls, 8e-9)
    assert half_a == pytest.approx([12e-9] * 3)
    assert half_b == pytest.approx([13e-9] * 4)


def test_half_periods_reject_missed_and_too_few_flips():
    rises = np.array([20.0, 45.0, 70.0, 95.0]) * 1e-9
    falls = np.array([8.0, 33.0, 58.0, 83.0]) * 1e-9
    with pytest.raises(measure.MeasureError, match="same way twice"):
        blocks.half_periods(rises, np.delete(falls, 2), 8e-9)
    with pytest.raises(measure.MeasureError, match="need 3"):
        blocks.half_periods(rises, falls, 40e-9)


def test_free_run_needs_two_pulses_and_enough_periods():
    time, waves = free_record()
    tail = time < blocks.RESET_WIDTH + blocks.RESET_TO_PULSE + blocks.TAIL_STOP + 1e-9
    short = dict(waves, tin=np.where(tail, 0.0, waves["tin"]))
    with pytest.raises(measure.MeasureError, match="two tin pulses"):
        blocks.free_run_timing(time, short, VDD)
    cut = dict(waves, ck=np.where(time > 90e-9, waves["ck"][np.searchsorted(time, 90e-9)], waves["ck"]))
    with pytest.raises(measure.MeasureError, match="ck rises"):
        blocks.free_run_timing(time, cut, VDD)


def test_free_run_rejects_swapped_comparators():
    print("with A's and B's outputs swapped no flip follows a firing")
    time, waves = free_record()
    waves["outa"], waves["outb"] = waves["outb"], waves["outa"]
    with pytest.raises(measure.MeasureError, match="no event"):
        blocks.free_run_timing(time, waves, VDD)


def test_tail_stop_delay_needs_a_mid_ramp_stop():
    time = np.arange(0, 20e-9, STEP)
    for delay in (0.2e-9, 0.5e-9):
        ramp = np.clip(SLOPE * (time - 1e-9), 0, SLOPE * (6e-9 + delay - 1e-9))
        assert blocks.tail_stop_delay(time, ramp, 1e-9, 6e-9, THRESHOLD) == pytest.approx(delay, abs=2e-12)
    high = np.clip(SLOPE * time, 0, 0.45)
    with pytest.raises(measure.MeasureError, match="outside"):
        blocks.tail_stop_delay(time, high, 0.0, 10e-9, THRESHOLD)


def test_ramp_start_reads_a_line_and_a_step():
    print("the ramp's start from its first rise above the held level, for a plain line and a 60 mV step")
    time = np.arange(0, 10e-9, STEP)
    for start in (1e-9, 2e-9):
        line = np.clip(SLOPE * (time - start), 0, None)
        assert blocks.ramp_start(time, line, 0.5e-9, 8e-9, 0.0) == pytest.approx(start, abs=2e-12)
        step = np.where(time > start, 60e-3 + SLOPE * (time - start), 0.0)
        assert blocks.ramp_start(time, step, 0.5e-9, 8e-9, 0.0) == pytest.approx(start, abs=STEP)
    with pytest.raises(measure.MeasureError, match="does not leave"):
        blocks.ramp_start(time, np.zeros_like(time), 0.5e-9, 8e-9, 0.0)


def test_swap_delay_ignores_the_start_step():
    print("a 60 mV step as each ramp starts leaves tl at the latch delay")
    found = timing(Stage(stop_delay=0.3e-9, kick=60e-3))
    assert found["swap_delay"] == pytest.approx(LATCH_DELAY, abs=STEP)
    assert found["latch_delay"] == pytest.approx(LATCH_DELAY, abs=2e-12)


def test_ramp_stop_delay_follows_its_own_ramp():
    print("the stop delay from the stopped ramp's own line, whatever its slope")
    time = np.arange(0, 20e-9, STEP)
    for slope, delay in ((SLOPE, 0.2e-9), (1.1 * SLOPE, 0.5e-9)):
        held = slope * (6e-9 + delay - 1e-9)
        ramp = np.clip(slope * (time - 1e-9), 0, held)
        assert blocks.ramp_stop_delay(time, ramp, 2e-9, 6e-9, held) == pytest.approx(delay, abs=2e-12)
    with pytest.raises(measure.MeasureError, match="too few"):
        blocks.ramp_stop_delay(time, ramp, 6e-9, 6e-9, held)


def test_stopped_run_stop_delay_with_unequal_slopes():
    print("B's ramp 3% steeper than A's leaves the stopped run's stop delay at its true value")
    for delay in (0.3e-9, 0.15e-9):
        time, waves, segments, found = stopped_record(stop_delay=delay, b_slope=1.03)
        figures = blocks.segment_figures(time, waves, VDD, segments, found)
        assert figures["stop_delay"] == pytest.approx(delay, abs=3e-12)


def swap_curve(since):
    return -300e-12 + 400e-12 * since / 1e-9


def residue_curve(level):
    return 100e-12 + 200e-12 * level


def test_segment_figures_recover_known_curves():
    print("restart errors against residue and against the time since a swap, the gate, stop delay and droop")
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9, gate=0.35e-9, droop=500.0, swap_error=swap_curve,
                                                  residue_error=residue_curve)
    figures = blocks.segment_figures(time, waves, VDD, segments, found)
    assert figures["stop_delay"] == pytest.approx(0.3e-9, abs=3e-12)
    assert figures["restart_gate"] == pytest.approx(0.35e-9, abs=3e-12)
    assert figures["droop"] == pytest.approx(500.0, rel=2e-2)
    assert figures["latch_close_at_stop"] == 1
    assert len(figures["residues"]) == 9 and list(figures["residues"]) == sorted(figures["residues"])
    for residue, error in zip(figures["residues"], figures["errors"]):
        assert error == pytest.approx(residue_curve(residue), abs=3e-12)
    assert min(figures["swap_times"]) < 0 < max(figures["swap_times"])
    for since, error in zip(figures["swap_times"], figures["swap_errors"]):
        assert error == pytest.approx(swap_curve(since), abs=3e-12)


def test_threshold_stops_hold_their_levels():
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9)
    figures = blocks.segment_figures(time, waves, VDD, segments, found)
    unders = [outcome["under"] for outcome in figures["outcomes"] if outcome["kind"] == "threshold"]
    assert unders == pytest.approx(list(blocks.THRESHOLD_STOPS), abs=0.2e-3)


def test_flip_in_the_hold_comes_out_ahead():
    print("a flip that completes in the hold gains the running time it did not spend, which the model adds itself")
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9)
    figures = blocks.segment_figures(time, waves, VDD, segments, found)
    ahead = [outcome for outcome in figures["outcomes"] if not outcome["deferred"] and outcome["since_swap"] < 0]
    assert ahead
    for outcome in ahead:
        assert outcome["error"] == pytest.approx(outcome["since_swap"], abs=3e-12)
    assert np.allclose(figures["swap_errors"], 0.0, atol=3e-12)


def test_latch_inputs_closing_at_tin_fall_defer_the_probe():
    print("a comparator that fires between tin's fall and the current's stop waits when the inputs close at tin's fall")
    for close_at_stop in (False, True):
        time, waves, segments, found = stopped_record(stop_delay=0.3e-9, close_at_stop=close_at_stop)
        figures = blocks.segment_figures(time, waves, VDD, segments, found)
        assert figures["latch_close_at_stop"] == int(close_at_stop)
        probe = [outcome for outcome in figures["outcomes"]
                 if outcome["kind"] == "fire" and abs(outcome["target"] - 0.15e-9) < 5e-12]
        assert len(probe) == 1 and probe[0]["deferred"] != close_at_stop


def test_comparator_firing_below_threshold_is_kept():
    print("a comparator that fires in the hold under the threshold is a restart error, not a dropped stop")
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9, gate=0.35e-9, creep=12e-3)
    figures = blocks.segment_figures(time, waves, VDD, segments, found)
    fired = [outcome for outcome in figures["outcomes"] if outcome["kind"] == "threshold" and outcome["fired_in_hold"]]
    assert [outcome["target"] for outcome in fired] == pytest.approx([3e-3, 6e-3, 10e-3])
    for outcome in fired:
        early = outcome["under"] / SLOPE + COMP_DELAY + 0.3e-9 - 0.35e-9
        assert outcome["error"] == pytest.approx(-early, abs=5e-12)
    assert len(figures["residues"]) == 9 and min(figures["errors"]) < -0.4e-9


def test_segment_figures_reject_a_missing_pulse():
    time, waves, segments, found = stopped_record()
    with pytest.raises(measure.MeasureError, match="tin rises"):
        blocks.segment_figures(time, waves, VDD, segments + segments[-1:], found)
    waves["tin"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="tin rises"):
        blocks.segment_figures(time, waves, VDD, segments, found)


def test_segment_figures_reject_a_deferred_stop_that_flips():
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9)
    moved = [dict(segment) for segment in segments]
    swaps = [index for index, segment in enumerate(moved) if segment["kind"] == "swap"]
    moved[swaps[-1]]["kind"] = "deferred"
    with pytest.raises(measure.MeasureError, match="not after the restart"):
        blocks.segment_figures(time, waves, VDD, moved, found)


def test_segment_figures_reject_a_stop_off_its_level():
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9)
    moved = [dict(segment) for segment in segments]
    for segment in moved:
        if segment["kind"] == "threshold":
            segment["target"] += 5e-3
    with pytest.raises(measure.MeasureError, match="under the threshold"):
        blocks.segment_figures(time, waves, VDD, moved, found)


def test_segment_figures_reject_a_stop_off_its_swap():
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9)
    for shift in (0.3e-9, -0.3e-9):
        moved = [dict(segment) for segment in segments]
        swap = next(segment for segment in moved if segment["kind"] == "swap" and segment["target"] > 0.3e-9)
        swap["target"] += shift
        with pytest.raises(measure.MeasureError, match="after its swap"):
            blocks.segment_figures(time, waves, VDD, moved, found)


def test_segment_figures_reject_a_stop_delay_off_the_free_run():
    time, waves, segments, found = stopped_record(stop_delay=0.3e-9)
    with pytest.raises(measure.MeasureError, match="stop delay"):
        blocks.segment_figures(time, waves, VDD, segments, dict(found, stop_estimate=0.4e-9))


def test_plan_places_every_kind_of_stop():
    found = timing(Stage(stop_delay=0.3e-9))
    segments = blocks.plan(found)
    kinds = [segment["kind"] for segment in segments]
    assert kinds[0] == "reference" and kinds[-1] == "deferred"
    assert kinds.count("swap") == len(blocks.SWAP_STOPS)
    assert kinds.count("threshold") == len(blocks.THRESHOLD_STOPS)
    assert kinds.count("fire") == 4
    for segment in segments:
        if segment["kind"] == "swap":
            into = segment["fall"] - segment["rise"] - found["first_fall"] + found["stop_estimate"]
            assert into == pytest.approx(segment["target"], abs=1e-15)
        if segment["kind"] == "threshold":
            assert segment["trigger"] == pytest.approx(segment["target"] + found["slope"] * found["stop_estimate"])
    rst, tin, trigger = blocks.plan_sources(segments)
    for points in (rst, tin, trigger):
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    assert {level for _, level in trigger} == {blocks.IDLE_TRIGGER} | {segment["trigger"] for segment in segments
                                                                      if segment["trigger"] is not None}
    for segment in segments:
        if segment["kind"] == "threshold":
            expected = segment["fall"] - blocks.TRIGGER_BACKSTOP
            near = sorted(moment for moment, _ in trigger if abs(moment - expected) <= 0.3e-9)
            assert len(near) >= 20 and max(np.diff(near)) <= blocks.TRIGGER_GRID * 1.001


def test_latch_close_needs_a_probe_and_one_answer():
    outcomes = [{"kind": "fire", "stop": 0.0, "fire": 0.15e-9, "deferred": True},
                {"kind": "fire", "stop": 0.0, "fire": 0.05e-9, "deferred": False}]
    assert blocks.latch_close_at_stop(outcomes, 0.3e-9) == 0
    assert blocks.latch_close_at_stop(outcomes[::-1], 0.3e-9) == 0
    with pytest.raises(measure.MeasureError, match="no stop"):
        blocks.latch_close_at_stop(outcomes[1:], 0.3e-9)
    mixed = outcomes + [{"kind": "fire", "stop": 0.0, "fire": 0.16e-9, "deferred": False}]
    with pytest.raises(measure.MeasureError, match="both"):
        blocks.latch_close_at_stop(mixed, 0.3e-9)


def test_worst_droop_keeps_the_largest_either_way_round():
    assert blocks.worst_droop([100.0, -300.0, 200.0]) == -300.0
    assert blocks.worst_droop([200.0, -300.0, 100.0][::-1]) == -300.0
    assert blocks.worst_droop([300.0, -100.0]) == 300.0
    assert blocks.worst_droop([-100.0, 300.0]) == 300.0
    with pytest.raises(measure.MeasureError, match="no hold"):
        blocks.worst_droop([])


def test_merged_curve_sorts_and_averages_close_points():
    times, errors = blocks.merged_curve([(0.4e-9, -1.0), (0.0, -3.0), (0.005e-9, -5.0), (0.2e-9, -2.0)])
    assert times == pytest.approx([0.0025e-9, 0.2e-9, 0.4e-9])
    assert errors == pytest.approx([-4.0, -2.0, -1.0])


LOG = """Doing analysis at TEMP = 27.000000
balance_v = 4.993830e-01
balance_out_v = -6.29742e-06
comparator_gain = 1.764640e+01
comparator_output_v = 6.831246e-03
reset_noise_v = 5.578987e-05
"""


def test_noise_figures_refer_the_output_to_the_input():
    found = blocks.noise_figures(LOG)
    assert found["comp_noise"] == pytest.approx(6.831246e-3 / 17.6464)
    assert found["ktc_noise"] == pytest.approx(5.578987e-05)


def test_noise_figures_reject_garbled_and_missing_lines():
    with pytest.raises(blocks.BlockError, match="lacks reset_noise_v"):
        blocks.noise_figures(LOG.replace("reset_noise_v", "reset_v"))
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.noise_figures(LOG.replace("6.831246e-03", "nan-ish"))
    with pytest.raises(blocks.BlockError, match="off balance"):
        blocks.noise_figures(LOG.replace("-6.29742e-06", "0.3"))


def test_fill_leaves_nothing_unfilled():
    assert blocks.fill("a @x@ b", {"x": 1}) == "a 1 b"
    with pytest.raises(blocks.BlockError, match="@y@"):
        blocks.fill("a @x@ @y@", {"x": 1})


def test_comparator_nodes_follow_the_view():
    assert blocks.comparator_nodes("X1 xcmpa_p4 a b c") == ("xdut.xcmpa_p4", "xdut.xcmpa_n4")
    assert blocks.comparator_nodes("XCMPA vdd vss capa") == ("xdut.xcmpa.p4", "xdut.xcmpa.n4")


def test_read_waves_rejects_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 1 0 1 0 1 0 1 0 1 0 1\n" * 3)
    with pytest.raises(measure.MeasureError):
        blocks.read_waves(path)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        blocks.read_waves(tmp_path / "none.txt")


def test_parameters_units():
    stage = {**timing(), "restart_gate": 0.3e-9, "stop_delay": 0.4e-9, "droop": 500.0, "reset_level": 12e-3,
             "latch_close_at_stop": 1, "residues": [0.01, 0.3], "errors": [-50e-12, 20e-12],
             "swap_times": [-0.2e-9, 0.4e-9], "swap_errors": [-300e-12, -100e-12]}
    stage["half_a"] = 13e-9
    values = blocks.parameters(stage, {"comp_noise": 400e-6, "ktc_noise": 60e-6})
    assert values["slope_mv_ns"] == pytest.approx(45.0)
    assert values["period_ns"] == pytest.approx(13.0 + PERIOD / 2 * 1e9)
    assert values["half_difference_ns"] == pytest.approx(13.0 - PERIOD / 2 * 1e9)
    assert values["reset_level_mv"] == pytest.approx(12.0)
    assert values["restart_error_ps_1"] == pytest.approx(-50.0)
    assert values["restart_residue_mv_2"] == pytest.approx(300.0)
    assert values["swap_points"] == 2 and values["latch_close_at_stop"] == 1
    assert values["swap_time_ns_1"] == pytest.approx(-0.2)
    assert values["swap_error_ps_2"] == pytest.approx(-100.0)
    assert values["droop_uv_ns"] == pytest.approx(0.5)
    assert values["comp_noise_uv"] == pytest.approx(400.0)
    assert blocks.parameters(stage)["ktc_noise_uv"] == 0.0

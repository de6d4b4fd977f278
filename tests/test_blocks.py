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


class Trace:
    """Breakpoints of one waveform; digital steps take EDGE centred on their time."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def to(self, moment, level):
        self.points.append((moment, level))

    def step(self, moment, level):
        self.points += [(moment - EDGE / 2, self.points[-1][1]), (moment + EDGE / 2, level)]

    def sample(self, time):
        moments, levels = zip(*self.points)
        return np.interp(time, moments, levels)


def stage_record(pulses, error=lambda residue: 0.0, gate=0.3e-9, droop=0.0, stop_delay=0.0, end=None, skew=0.0):
    """Waveforms of one stage after a reset for each (rise, stop, restart, fall) of tin.

    Capacitor A ramps from each rise and swaps to B, whose ramp the pulse may stop.
    A stop with no restart is a free run of whole periods, in which comparator A is
    slower than B by skew. The restart error is error(residue), in seconds.
    """
    delay = {"a": COMP_DELAY + skew, "b": COMP_DELAY}
    traces = {name: Trace() for name in blocks.SIGNALS}
    traces["vthf"] = Trace(THRESHOLD)
    traces["ck"] = Trace(VDD)
    for rise, stop, restart, fall in pulses:
        traces["tin"].step(rise, VDD)
        swap = rise + RAMP + COMP_DELAY + LATCH_DELAY
        traces["capa"].to(rise, 0.0)
        traces["capa"].to(rise + RAMP + COMP_DELAY + LATCH_DELAY, SLOPE * (RAMP + COMP_DELAY + LATCH_DELAY))
        traces["capa"].step(swap + EDGE, 0.0)
        traces["outa"].step(rise + RAMP + COMP_DELAY, VDD)
        traces["outa"].step(swap + 0.2e-9, 0.0)
        traces["ck"].step(swap, 0.0)
        traces["capb"].to(swap, 0.0)
        if restart is None:
            moment, select = swap, "b"
            while moment + RAMP + delay[select] + LATCH_DELAY < fall:
                cap, out = "cap" + select, "out" + select
                cross = moment + RAMP
                traces[cap].to(cross + delay[select] + LATCH_DELAY, SLOPE * (RAMP + delay[select] + LATCH_DELAY))
                traces[out].step(cross + delay[select], VDD)
                moment = cross + delay[select] + LATCH_DELAY
                traces[cap].step(moment + EDGE, 0.0)
                traces[out].step(moment + 0.2e-9, 0.0)
                traces["ck"].step(moment, VDD if select == "b" else 0.0)
                select = "a" if select == "b" else "b"
                other = "cap" + select
                traces[other].to(moment, 0.0)
            traces["tin"].step(fall, 0.0)
            continue
        end_of_current = stop + stop_delay
        cross = swap + RAMP
        traces["tin"].step(stop, 0.0)
        if cross <= end_of_current:
            held = SLOPE * (end_of_current - swap)
            traces["capb"].to(end_of_current, held)
            traces["outb"].step(cross + COMP_DELAY, VDD)
            flip = restart + gate + LATCH_DELAY
            traces["capb"].to(flip, held)
        else:
            held = SLOPE * (end_of_current - swap)
            traces["capb"].to(end_of_current, held)
            residue = held - droop * (restart - end_of_current)
            traces["capb"].to(restart, residue)
            resume = restart + stop_delay + error(residue)
            if resume > restart:
                traces["capb"].to(resume, residue)
            else:
                traces["capb"].to(restart + EDGE, residue + SLOPE * (restart + EDGE - resume))
            cross = resume + (THRESHOLD - residue) / SLOPE
            flip = cross + COMP_DELAY + LATCH_DELAY
            traces["capb"].to(flip, residue + SLOPE * (flip - resume))
            traces["outb"].step(cross + COMP_DELAY, VDD)
        traces["tin"].step(restart, VDD)
        traces["capb"].step(flip + EDGE, 0.0)
        traces["outb"].step(flip + 0.2e-9, 0.0)
        traces["ck"].step(flip, VDD)
        traces["tin"].step(fall, 0.0)
    stop_time = end or pulses[-1][3] + 5e-9
    time = np.arange(0.0, stop_time, STEP)
    return time, {name: trace.sample(time) for name, trace in traces.items()}


def timing(half_a=PERIOD / 2):
    return {"period": half_a + PERIOD / 2, "half_a": half_a, "half_b": PERIOD / 2, "first_half_b": PERIOD / 2,
            "slope": SLOPE, "threshold": THRESHOLD, "comp_delay": COMP_DELAY, "latch_delay": LATCH_DELAY,
            "first_fall": RAMP + COMP_DELAY + LATCH_DELAY, "ramp": RAMP}


def test_free_run_timing_of_a_known_stage():
    print("a free run with known period, slope and delays")
    time, waves = stage_record([(30e-9, None, None, 180e-9)])
    found = blocks.free_run_timing(time, waves, VDD)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-4)
    assert found["half_a"] == pytest.approx(PERIOD / 2, rel=1e-4)
    assert found["half_b"] == pytest.approx(PERIOD / 2, rel=1e-4)
    assert found["slope"] == pytest.approx(SLOPE, rel=1e-4)
    assert found["threshold"] == pytest.approx(THRESHOLD)
    assert found["comp_delay"] == pytest.approx(COMP_DELAY, abs=2e-12)
    assert found["latch_delay"] == pytest.approx(LATCH_DELAY, abs=2e-12)
    assert found["first_fall"] == pytest.approx(RAMP + COMP_DELAY + LATCH_DELAY, abs=2e-12)
    assert found["ramp"] == pytest.approx(RAMP, abs=2e-12)


def test_free_run_measures_each_half_period():
    print("comparator A 0.3 ns slower than B makes A's half period 0.3 ns longer, and the other way round")
    for skew in (0.3e-9, -0.3e-9):
        time, waves = stage_record([(30e-9, None, None, 180e-9)], skew=skew)
        found = blocks.free_run_timing(time, waves, VDD)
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


def test_free_run_needs_enough_periods():
    time, waves = stage_record([(30e-9, None, None, 90e-9)])
    with pytest.raises(measure.MeasureError, match="ck rises"):
        blocks.free_run_timing(time, waves, VDD)


def test_free_run_rejects_swapped_comparators():
    print("with A's and B's outputs swapped no flip follows a firing")
    time, waves = stage_record([(30e-9, None, None, 180e-9)])
    waves["outa"], waves["outb"] = waves["outb"], waves["outa"]
    with pytest.raises(measure.MeasureError, match="no event"):
        blocks.free_run_timing(time, waves, VDD)


def stopped_record(error, gate=0.3e-9, droop=0.0, stop_delay=0.0):
    segments = blocks.plan(timing())
    pulses = [(segment["rise"], segment["fall"], segment["restart"], segment["end"]) for segment in segments]
    time, waves = stage_record(pulses, error, gate, droop, stop_delay, segments[-1]["end"] + 5e-9)
    return time, waves, segments


def test_segment_figures_recover_a_known_restart_curve():
    print("a restart error that rises with the residue, a gate, a stop delay and droop")
    curve = lambda residue: -100e-12 + 400e-12 * residue
    time, waves, segments = stopped_record(curve, gate=0.35e-9, droop=500.0, stop_delay=0.3e-9)
    found = blocks.segment_figures(time, waves, VDD, segments, timing())
    assert len(found["residues"]) == 7
    assert list(found["residues"]) == sorted(found["residues"])
    for residue, error in zip(found["residues"], found["errors"]):
        assert error == pytest.approx(curve(residue), abs=3e-12)
    assert found["restart_gate"] == pytest.approx(0.35e-9, abs=2e-12)
    assert found["droop"] == pytest.approx(500.0, rel=1e-3)
    assert found["stop_delay"] == pytest.approx(0.3e-9, abs=5e-12)


def test_stop_delay_is_read_on_b_whatever_a_takes():
    print("a longer half period of A leaves B's stop delay and restart errors alone")
    for half_a in (PERIOD / 2 + 0.3e-9, PERIOD / 2 - 0.3e-9):
        time, waves, segments = stopped_record(lambda residue: 50e-12, stop_delay=0.3e-9)
        found = blocks.segment_figures(time, waves, VDD, segments, timing(half_a))
        assert found["stop_delay"] == pytest.approx(0.3e-9, abs=5e-12)
        assert np.allclose(found["errors"], 50e-12, atol=1e-12)


def test_segment_figures_keep_the_sign_of_the_error():
    for error in (80e-12, -80e-12):
        time, waves, segments = stopped_record(lambda residue: error)
        found = blocks.segment_figures(time, waves, VDD, segments, timing())
        assert np.allclose(found["errors"], error, atol=1e-12)


def test_segment_figures_reject_a_missing_pulse():
    time, waves, segments = stopped_record(lambda residue: 0.0)
    with pytest.raises(measure.MeasureError, match="tin rises"):
        blocks.segment_figures(time, waves, VDD, segments + segments[-1:], timing())
    waves["tin"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="tin rises"):
        blocks.segment_figures(time, waves, VDD, segments, timing())


def test_plan_places_stops_inside_the_ramp():
    segments = blocks.plan(timing())
    kinds = [segment["kind"] for segment in segments]
    assert kinds[-1] == "deferred" and kinds.count("restart") == 7
    for segment in segments[:-1]:
        into_ramp = segment["fall"] - segment["rise"] - timing()["first_fall"]
        assert 0 < into_ramp < RAMP - COMP_DELAY
    rst, tin = blocks.plan_sources(segments)
    assert all(later[0] > earlier[0] for earlier, later in zip(tin, tin[1:]))
    assert all(later[0] > earlier[0] for earlier, later in zip(rst, rst[1:]))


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
    stage = {**timing(13e-9), "restart_gate": 0.3e-9, "stop_delay": 0.4e-9, "droop": 500.0,
             "residues": [0.01, 0.3], "errors": [-50e-12, 20e-12]}
    values = blocks.parameters(stage, {"comp_noise": 400e-6, "ktc_noise": 60e-6})
    assert values["slope_mv_ns"] == pytest.approx(45.0)
    assert values["period_ns"] == pytest.approx(13.0 + PERIOD / 2 * 1e9)
    assert values["half_difference_ns"] == pytest.approx(13.0 - PERIOD / 2 * 1e9)
    assert values["restart_error_ps_1"] == pytest.approx(-50.0)
    assert values["restart_residue_mv_2"] == pytest.approx(300.0)
    assert values["droop_uv_ns"] == pytest.approx(0.5)
    assert values["comp_noise_uv"] == pytest.approx(400.0)
    assert blocks.parameters(stage)["ktc_noise_uv"] == 0.0

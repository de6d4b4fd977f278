# Model, parameter file and spectrum tests
import math
import subprocess

import numpy as np
import pytest

from tdc import blocks, conversion, model, reset_record

TYPICAL = model.ROOT / "tests" / "cases" / "model_typical.params"
POINTS = 1 << 16


def noisy_sine(amplitude, sigma, tone=235, points=POINTS, seed=3):
    generator = np.random.default_rng(seed)
    index = np.arange(points)
    return amplitude * np.sin(2 * np.pi * tone * index / points) + generator.normal(0, sigma, points)


def expected_snr(amplitude, sigma):
    # White noise spreads evenly over fs/2, and the band is 1/25 of it
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / 25))


def test_tone_is_odd_and_near_18_khz():
    tone = model.tone_bin()
    print(f"tone bin {tone}")
    assert tone % 2 == 1
    assert abs(tone * model.SAMPLE_HZ / POINTS - 18e3) < 2 * model.SAMPLE_HZ / POINTS


def test_sndr_of_a_known_sine():
    print("SNDR of a sine with white noise of known power")
    assert model.sndr_db(noisy_sine(1.0, 0.01), 235) == pytest.approx(expected_snr(1.0, 0.01), abs=0.3)
    assert model.sndr_db(noisy_sine(1.0, 0.001), 235) == pytest.approx(expected_snr(1.0, 0.001), abs=0.3)


def test_sndr_follows_amplitude():
    print("doubling the amplitude adds 6 dB")
    low = model.sndr_db(noisy_sine(0.5, 0.01), 235)
    high = model.sndr_db(noisy_sine(1.0, 0.01), 235)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)


def test_out_of_band_noise_is_not_counted():
    print("noise above 100 kHz leaves SNDR alone")
    index = np.arange(POINTS)
    clean = noisy_sine(1.0, 0.001)
    tone = np.sin(2 * np.pi * 20001 * index / POINTS)
    assert model.sndr_db(clean + tone, 235) == pytest.approx(model.sndr_db(clean, 235), abs=0.05)


def test_dynamic_range_of_a_known_record():
    print("dynamic range from the 0 dB crossing of SNDR against amplitude")
    levels = [-20.0, -40.0, -60.0, -80.0]
    assert model.dynamic_range_db(levels, [50.0, 30.0, 10.0, -10.0]) == pytest.approx(70.0)
    assert model.dynamic_range_db(levels, [40.0, 20.0, 0.0, -20.0]) == pytest.approx(60.0)
    assert model.dynamic_range_db(levels[::-1], [-10.0, 10.0, 30.0, 50.0]) == pytest.approx(70.0)


def test_dynamic_range_sees_a_dead_zone():
    print("a small tone that the converter does not read ends the range there")
    levels = [-20.0, -40.0, -60.0, -80.0]
    assert model.dynamic_range_db(levels, [44.0, 16.0, -7.0, -30.0]) == pytest.approx(40 + 20 * 16 / 23)
    assert model.dynamic_range_db(levels, [44.0, -1.0, 20.0, 0.0]) == pytest.approx(20 + 20 * 44 / 45)


def test_dynamic_range_extrapolates_past_the_levels():
    print("past either end of the levels the range is extrapolated at 1 dB a dB")
    assert model.dynamic_range_db([-20.0, -80.0], [60.0, 5.0]) == pytest.approx(85.0)
    assert model.dynamic_range_db([-20.0, -40.0], [-3.0, -20.0]) == pytest.approx(17.0)


def test_dynamic_range_rejects_garbled_figures():
    with pytest.raises(model.ModelError, match="two or more"):
        model.dynamic_range_db([-20.0], [40.0])
    with pytest.raises(model.ModelError, match="two or more"):
        model.dynamic_range_db([-20.0, -40.0], [40.0])
    with pytest.raises(model.ModelError, match="finite"):
        model.dynamic_range_db([-20.0, -40.0], [40.0, float("nan")])
    with pytest.raises(model.ModelError, match="distinct"):
        model.dynamic_range_db([-20.0, -20.0], [40.0, 30.0])


def test_spectrum_rejects_short_and_silent_records():
    with pytest.raises(model.ModelError, match="1024"):
        model.sndr_db(np.zeros(100), 5)
    with pytest.raises(model.ModelError, match="no in-band noise"):
        model.sndr_db(np.sin(2 * np.pi * 235 * np.arange(POINTS) / POINTS), 235)
    with pytest.raises(model.ModelError, match="outside the band"):
        model.sndr_db(noisy_sine(1.0, 0.01, tone=5000), 5000)


def test_read_codes(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text("\n".join(str(value) for value in [3, -1, 2, 0]) + "\n")
    assert list(model.read_codes(path, 4)) == [3, -1, 2, 0]
    with pytest.raises(model.ModelError, match="expected 5"):
        model.read_codes(path, 5)
    path.write_text("3\n-1\nx\n0\n")
    with pytest.raises(model.ModelError, match="line 3"):
        model.read_codes(path, 4)
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_codes(tmp_path / "none.txt", 4)


def test_read_params_typical():
    values = model.read_params(TYPICAL)
    assert values["period_ns"] == pytest.approx(26.0)
    assert model.measured_halves(values) == pytest.approx((13.1, 12.9))
    assert values["restart_error_ps_5"] == pytest.approx(50)


def test_read_params_rejects_bad_files(tmp_path):
    text = TYPICAL.read_text()
    path = tmp_path / "bad.params"
    path.write_text(text.replace("slope_mv_ns 45.0\n", ""))
    with pytest.raises(model.ModelError, match="lacks slope_mv_ns"):
        model.read_params(path)
    path.write_text(text.replace("restart_error_ps_3 0\n", ""))
    with pytest.raises(model.ModelError, match="restart_error_ps_3"):
        model.read_params(path)
    path.write_text(text.replace("swap_time_ns_2 0.2\n", ""))
    with pytest.raises(model.ModelError, match="swap_time_ns_2"):
        model.read_params(path)
    path.write_text(text.replace("reset_level_mv 0\n", ""))
    with pytest.raises(model.ModelError, match="lacks reset_level_mv"):
        model.read_params(path)
    path.write_text(text + "droop_uv_ns fast\n")
    with pytest.raises(model.ModelError, match="not a name and a number"):
        model.read_params(path)
    path.write_text(text + "droop_uv_ns 1 2\n")
    with pytest.raises(model.ModelError, match="not a name and a number"):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_params(tmp_path / "none.params")


def test_write_params_round_trip(tmp_path):
    values = model.read_params(TYPICAL)
    path = tmp_path / "copy.params"
    model.write_params(path, values, ["copy"])
    assert model.read_params(path) == pytest.approx(values)
    assert path.read_text().startswith("# copy\n")


def test_mismatch_table_and_its_zero_form():
    table = model.fixed_mismatch()
    assert abs(table["period_mismatch_pct"]) == pytest.approx(6)
    assert table["offset_a1_mv"] == pytest.approx(-table["offset_b1_mv"])
    assert all(value == 0 for value in model.fixed_mismatch(zero=True).values())


def test_read_output_rejects_garbled(tmp_path):
    path = tmp_path / "run.out"
    path.write_text("0 5 1 -1 0\n1 3 0 6 1\n2 3 0 3 1\n")
    y1, y2, d = model.read_output(path, 3)
    assert list(y1) == [5, 3, 3] and list(d) == [-1, 6, 3]
    with pytest.raises(model.ModelError, match="expected 4"):
        model.read_output(path, 4)
    path.write_text("0 5 1 -1 0\n1 3 0 6 1\n2 3 0 x 1\n")
    with pytest.raises(model.ModelError, match="line 3"):
        model.read_output(path, 3)
    path.write_text("0 5 1 -1 0\n1 3 0 6 1\n2 3 0 3 0\n")
    with pytest.raises(model.ModelError, match="not valid"):
        model.read_output(path, 3)


# Runs of the SystemVerilog model


def params_file(tmp_path, **changes):
    values = model.read_params(TYPICAL)
    values.update(changes)
    path = tmp_path / "run.params"
    model.write_params(path, values, ["test"])
    return path


def clean_params(tmp_path, **changes):
    """A quiet stage: period 20 ns, tc 1 ns, latch 0.5 ns, g 0.3 ns, 50 mV/ns, no restart error.

    The threshold puts a swap's start level at vss, where rst leaves capacitor A.
    """
    quiet = {"period_ns": 20.0, "half_difference_ns": 0.0, "slope_mv_ns": 50.0, "threshold_mv": 425.0, "comp_delay_ns": 1.0,
             "latch_delay_ns": 0.5, "restart_gate_ns": 0.3, "stop_delay_ns": 0.0, "droop_uv_ns": 0.0, "ktc_noise_uv": 0.0,
             "comp_noise_uv": 0.0, "reset_level_mv": 0.0, "latch_close_at_stop": 1}
    quiet.update({f"restart_error_ps_{index}": 0.0 for index in range(1, 6)})
    quiet.update({f"swap_error_ps_{index}": 0.0 for index in range(1, 4)})
    quiet.update(changes)
    return params_file(tmp_path, **quiet)


STAGE_BENCH = """`timescale 1ns/1fs
module stage_bench;
    logic rst = 1, tin = 0, ck, tnext;
    tdc_stage_model #(.STAGE(NUMBER)) stage (.rst(rst), .tin(tin), .ck(ck), .tnext(tnext));
    always @(ck) if ($realtime > 0) $display("ck %0d %.6f", ck, $realtime);
    always @(tnext) if ($realtime > 0) $display("tnext %0d %.6f", tnext, $realtime);
    initial begin
        #50 rst = 0;
        #50 tin = 1;
        #(STOP - 100) tin = 0;
        #(200 - STOP) tin = 1;
        #40 tin = 0;
        #20 $finish;
    end
endmodule
"""


def run_stage(tmp_path, params, stop, number=1):
    """ck and tnext edges of one stage for a pulse from 100 ns to stop and one from 200 to 240 ns."""
    bench = tmp_path / "stage_bench.sv"
    bench.write_text(STAGE_BENCH.replace("STOP", f"{stop:.6f}").replace("NUMBER", str(number)))
    program = tmp_path / "stage.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench),
                    str(model.ROOT / "model" / "tdc_stage_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={params}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    edges = {"ck": {0: [], 1: []}, "tnext": {0: [], 1: []}}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in edges:
            edges[words[0]][int(words[1])].append(float(words[2]))
    return edges


def test_stage_ramps_and_holds(tmp_path):
    print("a stop inside a ramp holds the residue and resumes from it")
    edges = run_stage(tmp_path, clean_params(tmp_path), 125.0)

    # Ramp 8.5 ns from vss, so flips at 110 and 120; held at 250 mV, 3.5 ns left
    assert edges["ck"][0][:2] == pytest.approx([110.0, 205.0], abs=1e-5)
    assert edges["ck"][1][0] == pytest.approx(120.0, abs=1e-5)
    assert edges["ck"][1][1] == pytest.approx(215.0, abs=1e-5)

    # tnext ends at the first flip after tin rises, here a fall of ck each time
    assert edges["tnext"][1] == pytest.approx([100.0, 200.0], abs=1e-5)
    assert edges["tnext"][0] == pytest.approx([110.0, 205.0], abs=1e-5)


def test_stage_starts_from_the_reset_level(tmp_path):
    print("after rst A starts from the level that the reset leaves on it, above or below a swap's start level")
    edges = run_stage(tmp_path, clean_params(tmp_path, threshold_mv=500.0), 125.0)

    # The first ramp after rst takes 10 ns from vss, every later one 8.5 ns from 75 mV
    assert edges["ck"][0][0] == pytest.approx(111.5, abs=1e-5)
    assert edges["ck"][1][0] == pytest.approx(121.5, abs=1e-5)

    # A kick of 25 mV takes 0.5 ns off the first ramp, and a level under vss adds to it
    assert run_stage(tmp_path, clean_params(tmp_path, reset_level_mv=25.0), 125.0)["ck"][0][0] == \
        pytest.approx(109.5, abs=1e-5)
    assert run_stage(tmp_path, clean_params(tmp_path, reset_level_mv=-10.0), 125.0)["ck"][0][0] == \
        pytest.approx(110.2, abs=1e-5)


def test_stage_defers_a_flip_to_the_restart_gate(tmp_path):
    print("a stop inside the comparator delay defers the flip to g plus the latch delay")
    edges = run_stage(tmp_path, clean_params(tmp_path), 128.9)
    assert edges["ck"][0][1] == pytest.approx(200.8, abs=1e-5)
    assert edges["ck"][1][1] == pytest.approx(210.8, abs=1e-5)

    # The deferred flip is the first after the restart, so it ends tnext
    assert edges["tnext"][0] == pytest.approx([110.0, 200.8], abs=1e-5)


def test_stage_defers_a_crossing_before_the_current_stops(tmp_path):
    print("a crossing just after tin falls is deferred only when the current is still on")
    assert run_stage(tmp_path, clean_params(tmp_path), 128.4)["ck"][0][1] == pytest.approx(201.6, abs=1e-5)

    # The first start after reset is late by the stop delay too, so A crosses at 128.7 ns
    late_stop = clean_params(tmp_path, stop_delay_ns=0.2)
    assert run_stage(tmp_path, late_stop, 128.6)["ck"][0][1] == pytest.approx(200.8, abs=1e-5)
    assert run_stage(tmp_path, late_stop, 128.4)["ck"][0][1] == pytest.approx(201.8, abs=1e-5)

    # A plain hold keeps its ramp time, because the restart error is timed from tin
    assert run_stage(tmp_path, late_stop, 125.0)["ck"][0][:2] == pytest.approx([110.2, 205.2], abs=1e-5)


def test_stage_completes_a_started_flip(tmp_path):
    print("a flip whose comparator fired before the stop completes in the hold")
    edges = run_stage(tmp_path, clean_params(tmp_path), 129.7)
    assert edges["ck"][0][1] == pytest.approx(130.0, abs=1e-5)
    assert edges["ck"][1][1] == pytest.approx(210.0, abs=1e-5)

    # A flip in the hold leaves the next pulse's tnext to its first flip, here a rise of ck
    assert edges["tnext"][0] == pytest.approx([110.0, 210.0], abs=1e-5)


def late_params(tmp_path, **changes):
    """The clean stage with the current stopping 1.5 ns after tin falls: A fires at 131 ns and flips at 131.5 ns."""
    return clean_params(tmp_path, stop_delay_ns=1.5, **changes)


def test_stage_flips_until_the_latch_inputs_close(tmp_path):
    print("a comparator that fires after tin falls flips the latch if the inputs close at the current's stop")
    # Inputs closed at the stop (131.7 ns): the flip at 131.5 ns lets B ramp 0.2 ns, 10 mV
    edges = run_stage(tmp_path, late_params(tmp_path), 130.2)
    assert edges["ck"][0][1] == pytest.approx(131.5, abs=1e-5)
    assert edges["ck"][1][1] == pytest.approx(201.5 + 8.3 + 1.5, abs=1e-5)

    # Inputs closed at tin's fall: the flip waits for the gate, and B ramps from the current's restart
    edges = run_stage(tmp_path, late_params(tmp_path, latch_close_at_stop=0), 130.2)
    assert edges["ck"][0][1] == pytest.approx(200.8, abs=1e-5)
    assert edges["ck"][1][1] == pytest.approx(201.5 + 8.5 + 1.5, abs=1e-5)


def test_stage_flip_in_the_hold_takes_the_swap_curve(tmp_path):
    print("a flip that completes in the hold ramps from the current's restart, shifted by the swap curve before 0")
    # The current stops at 131.3 ns, 0.2 ns before the flip, so x = -0.2 ns
    shifted = late_params(tmp_path, swap_error_ps_1=-100.0, swap_error_ps_2=400.0)
    edges = run_stage(tmp_path, shifted, 129.8)
    assert edges["ck"][0][1] == pytest.approx(131.5, abs=1e-5)
    assert edges["ck"][1][1] == pytest.approx(201.5 - 0.1 + 10.0, abs=1e-5)

    # x = 0.1 ns lies three quarters of the way from the first point to the second, +275 ps,
    # and B ramped 0.1 ns before the current stopped
    edges = run_stage(tmp_path, shifted, 130.1)
    assert edges["ck"][1][1] == pytest.approx(201.5 + 0.275 + 8.4 + 1.5, abs=1e-5)


def test_stage_restart_error_runs_from_the_swap_curve_to_the_residue_curve(tmp_path):
    print("past the last point after a swap the restart error runs straight to the first residue point")
    # A swap starts at vss, so the last swap point (0.8 ns) lies at 40 mV; a stop 1.5 ns after
    # the swap holds 75 mV, 35/60 of the way to the first residue point at 100 mV and +600 ps
    joined = clean_params(tmp_path, restart_residue_mv_1=100.0, restart_error_ps_1=600.0)
    edges = run_stage(tmp_path, joined, 121.5)
    assert edges["ck"][0][1] == pytest.approx(200.0 + 0.35 + 7.0 + 1.5, abs=1e-5)

    # The same stop with the swap curve's last point at -240 ps, which also shifts the first
    # start after rst (vss lies under the joint), so the stop holds 87 mV, 47/60 of the way
    shifted = clean_params(tmp_path, restart_residue_mv_1=100.0, restart_error_ps_1=600.0, swap_error_ps_3=-240.0)
    shift = -0.24 + 47.0 / 60.0 * (0.6 + 0.24)
    assert run_stage(tmp_path, shifted, 121.5)["ck"][0][1] == pytest.approx(200.0 + shift + 6.76 + 1.5, abs=1e-5)


TWICE_BENCH = """`timescale 1ns/1fs
module twice_bench;
    logic rst = 1, tin = 0, ck, tnext;
    tdc_stage_model #(.STAGE(1)) stage (.rst(rst), .tin(tin), .ck(ck), .tnext(tnext));
    always @(ck) if ($realtime > 0) $display("ck %0d %.6f", ck, $realtime);
    initial begin
        #50 rst = 0;
        #50 tin = 1;
        #25 tin = 0;
        #75 tin = 1;
        #0.3 tin = 0;
        #99.7 tin = 1;
        #20 $finish;
    end
endmodule
"""


def test_stage_second_stop_of_a_ramp_is_no_swap(tmp_path):
    print("a ramp stopped twice, as by a short pulse of stage 2, restarts the second time on the residue curve")
    bench = tmp_path / "twice_bench.sv"
    bench.write_text(TWICE_BENCH)
    program = tmp_path / "twice.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench),
                    str(model.ROOT / "model" / "tdc_stage_model.sv")], check=True)
    params = clean_params(tmp_path, **{f"swap_error_ps_{index}": -1000.0 for index in range(1, 4)})
    result = subprocess.run(["vvp", "-n", str(program), f"+params={params}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    falls = [float(line.split()[2]) for line in result.stdout.splitlines() if line.startswith("ck 0 ")]

    # Held at 250 mV, then 265 mV after 0.3 ns more, so A crosses 3.2 ns after the last restart
    assert falls[1] == pytest.approx(300.0 + 3.2 + 1.5, abs=1e-5)


def test_stage_deferred_ramp_starts_at_the_later_of_flip_and_restart(tmp_path):
    print("a deferred flip's ramp starts at the flip, or at the current's restart if that comes later")
    # Stop delay 0.2 ns: the flip at 200.8 ns comes after the restart at 200.2 ns
    early = run_stage(tmp_path, clean_params(tmp_path, stop_delay_ns=0.2), 128.6)["ck"]
    assert early[0][1] == pytest.approx(200.8, abs=1e-5)
    assert early[1][1] == pytest.approx(210.8, abs=1e-5)

    # Stop delay 1.5 ns and inputs closed at tin's fall: the restart at 201.5 ns comes later
    late = run_stage(tmp_path, late_params(tmp_path, latch_close_at_stop=0), 130.9)["ck"]
    assert late[0][1] == pytest.approx(200.8, abs=1e-5)
    assert late[1][1] == pytest.approx(211.5, abs=1e-5)


def test_stage_restart_error_and_droop(tmp_path):
    print("the restart error delays a restarted ramp and droop lowers its residue")
    # The first start after reset is a restart too, so every flip moves by the error
    late = clean_params(tmp_path, **{f"restart_error_ps_{index}": 100.0 for index in range(1, 6)})
    assert run_stage(tmp_path, late, 125.0)["ck"][0][:2] == pytest.approx([110.1, 205.2], abs=1e-5)
    early = clean_params(tmp_path, **{f"restart_error_ps_{index}": -100.0 for index in range(1, 6)})
    assert run_stage(tmp_path, early, 125.0)["ck"][0][:2] == pytest.approx([109.9, 204.8], abs=1e-5)

    # At 1 mV/ns the 50 ns wait after reset costs A 1 ns, and the 75 ns hold 1.5 ns
    drooping = clean_params(tmp_path, droop_uv_ns=1000.0)
    assert run_stage(tmp_path, drooping, 125.0)["ck"][0][:2] == pytest.approx([111.0, 207.5], abs=1e-5)


def test_stage_offsets_move_each_half_period(tmp_path):
    print("a positive offset on A lengthens A's half period and a negative one on B shortens B's")
    edges = run_stage(tmp_path, clean_params(tmp_path, offset_a1_mv=50.0, offset_b1_mv=-25.0), 125.0)
    assert edges["ck"][0][0] == pytest.approx(111.0, abs=1e-5)
    assert edges["ck"][1][0] == pytest.approx(120.5, abs=1e-5)


def test_stage_takes_each_half_period(tmp_path):
    print("each capacitor crosses its own level, so A and B keep their own half periods, either way round")
    longer_a = run_stage(tmp_path, clean_params(tmp_path, half_difference_ns=2.0), 145.0)
    assert longer_a["ck"][0][:2] == pytest.approx([111.0, 131.0], abs=1e-5)
    assert longer_a["ck"][1][:2] == pytest.approx([120.0, 140.0], abs=1e-5)
    longer_b = run_stage(tmp_path, clean_params(tmp_path, half_difference_ns=-2.0), 145.0)
    assert longer_b["ck"][0][:2] == pytest.approx([109.0, 129.0], abs=1e-5)
    assert longer_b["ck"][1][:2] == pytest.approx([120.0, 140.0], abs=1e-5)


def test_free_halves_of_the_stage_model(tmp_path):
    print("the free-running stage model gives back both half periods, either way round")
    for half_a, half_b in ((13.4, 13.2), (13.2, 13.4)):
        values = model.read_params(clean_params(tmp_path, period_ns=half_a + half_b, half_difference_ns=half_a - half_b))
        found = model.check_halves(tmp_path, values)
        assert found == pytest.approx((half_a, half_b), rel=1e-6)


def test_check_halves_fails_off_the_measured_ones(tmp_path, monkeypatch):
    values = model.read_params(clean_params(tmp_path))
    monkeypatch.setattr(model, "free_halves", lambda run_dir, params: (10.0, 10.04))
    with pytest.raises(model.ModelError, match="of B is 10.0400"):
        model.check_halves(tmp_path, values)
    monkeypatch.setattr(model, "free_halves", lambda run_dir, params: (9.96, 10.0))
    with pytest.raises(model.ModelError, match="of A is 9.9600"):
        model.check_halves(tmp_path, values)
    monkeypatch.setattr(model, "free_halves", lambda run_dir, params: (10.02, 9.98))
    assert model.check_halves(tmp_path, values) == (10.02, 9.98)


def test_flip_halves_read_the_model_output():
    text = "ck 0 110.0\nck 1 121.0\nck 0 130.0\nck 1 141.0\nck 0 150.0\nck 1 161.0\nck 0 170.0\nck 1 181.0\n"
    assert model.flip_halves(text) == pytest.approx((9.0, 11.0))
    with pytest.raises(model.ModelError, match="same way twice"):
        model.flip_halves(text.replace("ck 0 150.0\n", ""))
    with pytest.raises(model.ModelError, match="flipped 0 times up"):
        model.flip_halves("ck 0 110.0\nnoise\n")


def test_stage_two_takes_the_period_mismatch(tmp_path):
    print("stage 2 ramps slower for a positive period mismatch and faster for a negative one")
    slow = run_stage(tmp_path, clean_params(tmp_path, period_mismatch_pct=10.0), 130.0, number=2)
    assert slow["ck"][0][0] == pytest.approx(111.0, abs=1e-5)
    assert slow["ck"][1][0] == pytest.approx(122.0, abs=1e-5)
    fast = run_stage(tmp_path, clean_params(tmp_path, period_mismatch_pct=-10.0), 130.0, number=2)
    assert fast["ck"][0][0] == pytest.approx(109.0, abs=1e-5)
    assert fast["ck"][1][0] == pytest.approx(118.0, abs=1e-5)

    # Each half period takes the mismatch
    uneven = clean_params(tmp_path, period_mismatch_pct=10.0, half_difference_ns=2.0)
    edges = run_stage(tmp_path, uneven, 130.0, number=2)
    assert edges["ck"][0][0] == pytest.approx(112.1, abs=1e-5)
    assert edges["ck"][1][0] == pytest.approx(122.0, abs=1e-5)

    # Stage 1 ignores the mismatch and reads its own offsets only
    plain = run_stage(tmp_path, clean_params(tmp_path, period_mismatch_pct=10.0, offset_a2_mv=50.0), 130.0)
    assert plain["ck"][0][0] == pytest.approx(110.0, abs=1e-5)


def test_model_mean_code_follows_the_width(tmp_path):
    print("a 75 ns width reads as 75 / h over 32 periods, with h = P / 2 because every flip counts")
    widths = [150.0] + [75.0] * 33
    y1, y2, d, _ = model.run_model(tmp_path, params_file(tmp_path), widths, "typical")
    assert y1[0] == 11
    assert np.mean(d[2:34]) == pytest.approx(75.0 / 13.0, abs=0.05)
    _, _, d_short, _ = model.run_model(tmp_path, params_file(tmp_path), [150.0] + [20.0] * 33, "short")
    assert np.mean(d_short[2:34]) == pytest.approx(20.0 / 13.0, abs=0.05)


def test_model_stops_on_a_missing_parameter(tmp_path):
    path = tmp_path / "short.params"
    path.write_text(TYPICAL.read_text().replace("latch_delay_ns 0.4\n", ""))
    with pytest.raises(model.ModelError, match="latch_delay_ns is missing"):
        model.run_model(tmp_path, path, [75.0] * 4, "missing")
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run_model(tmp_path, tmp_path / "none.params", [75.0] * 4, "nofile")
    path.write_text(TYPICAL.read_text() + "seed one\n")
    with pytest.raises(model.ModelError, match="not a name and a number"):
        model.run_model(tmp_path, path, [75.0] * 4, "garbled")
    path.write_text(TYPICAL.read_text().replace("swap_time_ns_2 0.2\n", "swap_time_ns_2 -0.3\n"))
    with pytest.raises(model.ModelError, match="times since a swap must rise"):
        model.run_model(tmp_path, path, [75.0] * 4, "unordered")
    path.write_text(TYPICAL.read_text().replace("swap_points 3\n", "swap_points 0\n"))
    with pytest.raises(model.ModelError, match="swap_points must be 1 or more"):
        model.run_model(tmp_path, path, [75.0] * 4, "empty")


def test_agreement_compares_plain_means(tmp_path, monkeypatch):
    print("agreement runs the model on the conversion stimulus and compares plain means of D")
    stage = {"half_a": 13.1e-9, "half_b": 12.9e-9, "slope": 45e6, "threshold": 0.5, "comp_delay": 0.8e-9, "latch_delay": 0.4e-9,
             "restart_gate": 0.4e-9, "stop_delay": 0.4e-9, "residues": [0.02, 0.13, 0.25, 0.37, 0.48], "errors": [0.0] * 5,
             "droop": 0.0, "reset_level": 0.0, "latch_close_at_stop": 1, "swap_times": [0.0, 0.8e-9],
             "swap_errors": [0.0, 0.0], "swap_delay": 0.5e-9, "cpu_free": 1.0, "cpu_stops": 2.0}
    monkeypatch.setattr(blocks, "measure_stage", lambda env, run_dir, report: (stage, 1.0))
    record = {"d": np.full(32, 6.0), "y1": np.array([11, 6]), "y2": np.array([1, 0])}
    figures = conversion.agreement({}, tmp_path, 75e-9, 13e-9, record)
    difference = abs(6.0 - figures["model_mean_d"]) * 13.0 / 150.0 * 100
    assert figures["code_diff_pct"] == pytest.approx(difference)
    assert figures["model_mean_d"] == pytest.approx(75.0 / 13.0, abs=0.05)
    assert figures["model_first_y1"] == 11 and figures["first_y1"] == 11
    assert figures["model_p_ns"] == pytest.approx(26.0)
    assert figures["model_half_difference_ns"] == pytest.approx(0.2)
    assert "ktc_noise_uv 0" in (tmp_path / "model.params").read_text()
    assert figures["model_y1_matches"] == 2 and figures["model_y_periods"] == 2


RESET_RECORD = model.ROOT / "tests" / "cases" / "reset_tt.txt"

RESET_BENCH = """`timescale 1ns/1fs
module reset_bench;
    logic rst = 1, tin = 0, ck1, ck2, tnext;
    tdc_model converter (.rst(rst), .tin(tin), .ck1(ck1), .ck2(ck2), .tnext(tnext));
    always @(ck1) $display("ck1 %0d %.6f", ck1, $realtime);
    always @(ck2) $display("ck2 %0d %.6f", ck2, $realtime);
    always @(tnext) $display("tnext %0d %.6f", tnext, $realtime);
    initial begin
        #100 rst = 0;
        #120.1 tin = 1;
        #150 tin = 0;
        #129.9 $finish;
    end
endmodule
"""


def test_model_starts_in_the_transistors_state(tmp_path):
    print("first carrier period after rst: the model against a conversion run's transistors")
    record = model.read_params(RESET_RECORD)
    bench = tmp_path / "reset_bench.sv"
    bench.write_text(RESET_BENCH)
    program = tmp_path / "reset.vvp"
    sources = [str(model.ROOT / "model" / name) for name in ("tdc_model.sv", "tdc_stage_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench)] + sources, check=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={RESET_RECORD}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    edges = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("ck1", "ck2", "tnext"):
            edges.setdefault((words[0], int(words[1])), []).append(float(words[2]))
    rise = 220.1

    # Capacitor A selected, so ck1 is high through rst and falls first
    assert edges[("ck1", 1)][0] == 0.0 and record["ck1_at_rise"] == 1
    falls = [moment - rise for moment in edges[("ck1", 0)] if moment > rise]
    rises = [moment - rise for moment in edges[("ck1", 1)] if moment > rise]

    # Allow 0.5 ns, a fiftieth of a period. The transistors' first ramp starts from a capacitor
    # released long before, which no swap gives, and their two half periods differ by about 0.26 ns.
    print(f"model ck1 edges {falls[0]:.3f} {rises[0]:.3f} {falls[1]:.3f} ns after tin rises")
    assert falls[0] == pytest.approx(record["ck1_fall_1_ns"], abs=0.5)
    assert rises[0] == pytest.approx(record["ck1_rise_1_ns"], abs=0.5)
    assert falls[1] == pytest.approx(record["ck1_fall_2_ns"], abs=0.5)

    # Stage 2's input ends at the first flip, which the transistors' tnext follows by the
    # detector's gates (about 0.4 ns) and the model's at once
    tnext_falls = [moment - rise for moment in edges[("tnext", 0)] if moment > rise]
    assert tnext_falls[0] == pytest.approx(falls[0], abs=1e-6)
    assert 0 < record["tnext_ns"] - record["ck1_fall_1_ns"] < 0.5
    assert len(rises) + len(falls) == record["y1_first"]
    flips2 = [moment for level in (0, 1) for moment in edges.get(("ck2", level), []) if moment > rise]
    assert len(flips2) == record["y2_first"]


def edge_wave(time, highs):
    """1.8 V during each (start, stop), with 0.1 ns edges centred on the times."""
    value = np.zeros_like(time)
    for start, stop in highs:
        value += np.clip((time - start) / 0.1e-9 + 0.5, 0, 1) - np.clip((time - stop) / 0.1e-9 + 0.5, 0, 1)
    return 1.8 * value


def record_run(run_dir, first_flip=13.0):
    """A first carrier period with ck1 flipping every 13 ns of a 150 ns pulse and ck2 twice."""
    time = np.arange(0, 450e-9, 0.05e-9)
    rise = conversion.clock_edge(0) + conversion.DELAY
    flips = [rise + (first_flip + 13.0 * index) * 1e-9 for index in range(11)]
    ck1 = edge_wave(time, [(-1.0, flips[0])] + list(zip(flips[1::2], flips[2::2])))
    tin = edge_wave(time, [(rise, rise + 150e-9)])
    tnext = edge_wave(time, [(rise, flips[0])])
    ck2 = edge_wave(time, [(-1.0, rise + 5e-9), (rise + 12e-9, 1.0)])
    current = np.full_like(time, -1e-3)
    columns = [(tin, tnext, ck1, current), (np.full_like(time, 1.8), ck1, ck2)]
    for name, waves in zip(("wave.txt", "clocks.txt"), columns):
        np.savetxt(run_dir / name, np.column_stack([array for wave in waves for array in (time, wave)]), fmt="%.6g")
    (run_dir / "model.params").write_text(TYPICAL.read_text())


def test_reset_record_counts_every_flip(tmp_path):
    print("the start-state record counts every flip and ends stage 2's input at the first one")
    record_run(tmp_path)
    values = reset_record.record(tmp_path, 1.8)
    assert values["ck1_at_rise"] == 1
    assert values["ck1_fall_1_ns"] == pytest.approx(13.0, abs=1e-3)
    assert values["ck1_rise_1_ns"] == pytest.approx(26.0, abs=1e-3)
    assert values["ck1_fall_2_ns"] == pytest.approx(39.0, abs=1e-3)
    assert values["tnext_ns"] == pytest.approx(13.0, abs=1e-3)
    assert values["y1_first"] == 11 and values["y2_first"] == 2


def test_reset_record_fails_without_its_files(tmp_path, capsys):
    assert reset_record.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    record_run(tmp_path)
    (tmp_path / "model.params").write_text("period_ns 26\n")
    assert reset_record.main([str(tmp_path)]) == 1
    assert "lacks" in capsys.readouterr().err

# Conversion bench tests
import subprocess

import numpy as np
import pytest

from tdc import conversion, measure


def test_seconds():
    assert conversion.seconds("75n") == pytest.approx(75e-9)
    assert conversion.seconds("150ns") == pytest.approx(150e-9)
    assert conversion.seconds("0.13u") == pytest.approx(130e-9)
    with pytest.raises(conversion.BenchError, match="width"):
        conversion.seconds("wide")


def test_pulses_follow_the_carrier():
    points = conversion.tin_points(75e-9)
    rises = [moment for (moment, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == 0]
    assert len(rises) == conversion.PULSES + 1
    assert rises[0] == pytest.approx(220e-9 + conversion.EDGE)
    assert np.diff(rises) == pytest.approx(np.full(conversion.PULSES, conversion.CARRIER))
    # calibration pulse first, then the width
    assert points[3][0] - points[2][0] == pytest.approx(150e-9 - conversion.EDGE)
    assert points[7][0] - points[6][0] == pytest.approx(75e-9 - conversion.EDGE)


def test_output_nets_order():
    nets = conversion.output_nets()
    assert len(nets) == 17
    assert nets[0] == "d5" and nets[5] == "d0" and nets[6] == "dvalid"
    assert nets[7] == "ya4" and nets[11] == "ya0" and nets[12] == "yb4" and nets[-1] == "yb0"


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_WIDTH"):
        monkeypatch.delenv(name, raising=False)
    assert conversion.main() == 1
    assert "missing environment" in capsys.readouterr().err


def test_missing_results_fail(tmp_path):
    with pytest.raises(Exception, match="cannot read"):
        conversion.evaluate(tmp_path, 1.8, 75e-9)


def test_logic_cancels_stage_two(tmp_path):
    print("compiling the logic with a pulse testbench")
    bench = tmp_path / "bench.sv"
    bench.write_text("""`timescale 1ns/1ps
module bench;
    logic clk = 0, rst_n = 1, ck1 = 1, ck2 = 1;
    logic [4:0] y1, y2;
    logic signed [5:0] d;
    logic d_valid;
    tdc_logic #(.Y_WIDTH(5), .D_WIDTH(6)) logic_core(.clk(clk), .rst_n(rst_n), .ck1(ck1), .ck2(ck2), .y1(y1), .y2(y2), .d(d), .d_valid(d_valid));
    always #100 clk = ~clk;
    initial begin
        #1 rst_n = 0;
        #50 rst_n = 1;
    end
    // pulse n gives n % 4 + 2 edges on ck1 and n % 2 on ck2
    initial begin
        #120;
        for (int n = 0; n < 8; n++) begin
            repeat (n % 4 + 2) begin #5 ck1 = 0; #5 ck1 = 1; end
            repeat (n % 2) begin #3 ck2 = 0; #3 ck2 = 1; end
            #(200 - 10 * (n % 4 + 2) - 6 * (n % 2));
        end
    end
    always @(posedge clk) #50 $display("%0d %0d %0d %0d", y1, y2, d, d_valid);
    initial #2000 $finish;
endmodule
""")
    sources = [str(conversion.ROOT / "rtl" / name) for name in conversion.RTL[:-1]]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench)] + sources, check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True,
                           check=True).stdout.split("\n")
    rows = [list(map(int, line.split())) for line in lines if line.strip() and line[0].isdigit() or line.startswith("-")]
    y1 = [row[0] for row in rows]
    y2 = [row[1] for row in rows]
    # edge 1 registers pulse 0, whose every flip counts
    assert y1[1:9] == [2 * (n % 4 + 2) for n in range(8)]
    assert y2[1:9] == [2 * (n % 2) for n in range(8)]
    for index in range(3, 9):
        assert rows[index][3] == 1
        assert rows[index][2] == y1[index - 2] - y2[index - 1] + y2[index - 2]


def test_logic_deck_replays_clocks(tmp_path):
    time = np.linspace(0, 10e-9, 5)
    np.savetxt(tmp_path / "clocks.txt", np.column_stack([time, time * 1e8] * 3))
    deck = conversion.write_logic_deck(tmp_path, 1.8).read_text()
    assert 'sim_args=["tdc_cosim.vvp"]' in deck
    assert "in_low={0.5*vdd} in_high={0.5*vdd}" in deck
    assert "Vclk clk_source 0 PULSE(0 1.8 2e-07 2e-10 2e-10 9.98e-08 2e-07)" in deck
    replay = np.loadtxt(tmp_path / "clocks.pwl")
    assert replay.shape == (5, 4)
    assert replay[:, 1] == pytest.approx(time * 1e8)


def test_converter_deck_has_no_carrier_clock(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = conversion.write_deck(env, 20e-9, tmp_path).read_text()
    assert "Vclk" not in deck and "v(clk)" not in deck
    assert f"tran {conversion.MAX_STEP:.3g} " in deck and conversion.MAX_STEP == 2e-9


def test_logic_deck_needs_clocks(tmp_path):
    (tmp_path / "clocks.txt").write_text("0 1 0 1\n")
    with pytest.raises(Exception, match="waveform|columns"):
        conversion.write_logic_deck(tmp_path, 1.8)


PROFILE_LOG = """Total elapsed time (seconds) = 69.102
Transient iterations = 26225
Transient timepoints = 6923
Accepted timepoints = 5492
Rejected timepoints = 1431
Transient analysis time = 65.6475
Transient load time = 48.8925
Transient iterations for the last time point = 0
"""


def test_profile_reads_rusage():
    steps = conversion.profile(PROFILE_LOG)
    assert steps["timepoints"] == 6923 and steps["accepted"] == 5492 and steps["rejected"] == 1431
    assert steps["iterations"] == 26225
    assert steps["load_s"] == pytest.approx(48.8925) and steps["analysis_s"] == pytest.approx(65.6475)


def test_profile_missing_or_garbled_fails():
    with pytest.raises(conversion.BenchError, match="lacks"):
        conversion.profile(PROFILE_LOG.replace("Rejected timepoints = 1431\n", ""))
    with pytest.raises(conversion.BenchError, match="cannot read"):
        conversion.profile(PROFILE_LOG.replace("= 6923", "= many"))


def test_tolerance_override(monkeypatch):
    monkeypatch.delenv("TDC_RELTOL", raising=False)
    assert conversion.tolerance_line() == ""
    monkeypatch.setenv("TDC_RELTOL", "1e-5")
    assert conversion.tolerance_line() == ".options reltol=1e-05\n"
    for bad in ("tight", "1", "1e-9"):
        monkeypatch.setenv("TDC_RELTOL", bad)
        with pytest.raises(conversion.BenchError, match="TDC_RELTOL"):
            conversion.tolerance_line()


# A converter run made up from an ideal MASH whose stages flip every STEP of running time

STEP = 10e-9
GRID = 0.05e-9
RAMP_EDGE = 0.1e-9
SUPPLY_CURRENT = 1e-3


def ideal_flips(pulse, phase):
    """Flip times of an ideal stage in a (rise, fall) pulse, and its phase at the fall."""
    rise, fall = pulse
    flips = []
    moment = rise + STEP - phase
    while moment < fall:
        flips.append(moment)
        moment += STEP
    return flips, STEP - (moment - fall)


def pulse_wave(time, pulses):
    value = np.zeros_like(time)
    for rise, fall in pulses:
        value += np.clip((time - rise) / RAMP_EDGE + 0.5, 0, 1) - np.clip((time - fall) / RAMP_EDGE + 0.5, 0, 1)
    return 1.8 * value


def latch_wave(time, flips):
    """A latch output that starts high and flips at each time."""
    edges = [-1.0] + list(flips) + [time[-1] + 1.0] * (1 - len(flips) % 2)
    return pulse_wave(time, list(zip(edges[0::2], edges[1::2])))


def made_up_run(run_dir, width, rising_only=False):
    """wave.txt and logic.vcd of an ideal converter at `width`; tnext may end at the first rise instead."""
    tin = [(conversion.clock_edge(index) + conversion.DELAY,
            conversion.clock_edge(index) + conversion.DELAY + (conversion.CALIBRATION_WIDTH if index == 0 else width))
           for index in range(conversion.PULSES + 1)]
    flips1, phase1 = [], 0.3 * STEP
    tnext, count1 = [], []
    for pulse in tin:
        flips, phase1 = ideal_flips(pulse, phase1)
        rises = flips[1::2] if len(flips1) % 2 == 0 else flips[0::2]
        ends = rises if rising_only else flips
        tnext.append((pulse[0], ends[0] if ends else pulse[1]))
        flips1 += flips
        count1.append(len(flips))
    phase2, count2 = 0.0, []
    for pulse in tnext:
        flips, phase2 = ideal_flips(pulse, phase2)
        count2.append(len(flips))

    time = np.arange(0, conversion.stop_time(), GRID)
    columns = [pulse_wave(time, tin), pulse_wave(time, tnext), latch_wave(time, flips1),
               np.full_like(time, -SUPPLY_CURRENT)]
    np.savetxt(run_dir / "wave.txt", np.column_stack([array for column in columns for array in (time, column)]),
               fmt="%.6g")

    # Registers: clk edge n + 1 takes Y of pulse n and edge n + 2 its D
    y1 = [0] + count1 + [0, 0]
    y2 = [0] + count2 + [0, 0]
    nets = conversion.output_nets()
    lines = ["$timescale 1 ps $end"] + [f"$var wire 1 n{index} {name} $end" for index, name in enumerate(nets)]
    lines.append("$enddefinitions $end")
    for edge in range(len(y1)):
        d = y1[edge - 2] - y2[edge - 1] + y2[edge - 2] if edge >= 2 else 0
        bits = [(d >> bit) & 1 for bit in reversed(range(conversion.D_BITS))] + [int(edge >= 2)]
        bits += [(y1[edge] >> bit) & 1 for bit in reversed(range(conversion.Y_BITS))]
        bits += [(y2[edge] >> bit) & 1 for bit in reversed(range(conversion.Y_BITS))]
        lines.append(f"#{round((conversion.clock_edge(edge) + 1e-9) * 1e12)}")
        lines += [f"{bit}n{index}" for index, bit in enumerate(bits)]
    (run_dir / "logic.vcd").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("width", [20e-9, 75e-9, 130e-9])
def test_evaluate_counts_in_half_periods(tmp_path, width):
    print(f"an ideal converter flipping every 10 ns reads {width * 1e9:g} ns with h = P1 / 2 = 10 ns")
    made_up_run(tmp_path, width)
    figures, record = conversion.evaluate(tmp_path, 1.8, width)
    assert figures["p1_ns"] == pytest.approx(20.0, abs=1e-3)
    assert figures["h_ns"] == pytest.approx(10.0, abs=1e-3)
    assert figures["code_ns"] == pytest.approx(width * 1e9, abs=0.3)
    assert figures["mean_d"] == pytest.approx(width / STEP, abs=0.03)
    assert figures["code_err_pct"] < 0.2
    assert figures["err_first_flip_pct"] < 0.01
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert len(record["d"]) == 32


def test_evaluate_fails_a_first_rise_in_place_of_the_first_flip(tmp_path):
    print("stage 2's input ending at stage 1's first rise shows in the first-flip term")
    made_up_run(tmp_path, 75e-9, rising_only=True)
    figures, _ = conversion.evaluate(tmp_path, 1.8, 75e-9)
    assert figures["err_first_flip_pct"] > 3.0
    assert figures["code_err_pct"] == figures["err_first_flip_pct"]


def test_evaluate_fails_four_bit_counts(tmp_path):
    made_up_run(tmp_path, 75e-9)
    vcd = tmp_path / "logic.vcd"
    vcd.write_text("\n".join(line for line in vcd.read_text().splitlines() if " ya4 " not in line) + "\n")
    with pytest.raises(measure.MeasureError, match="ya4 is missing"):
        conversion.evaluate(tmp_path, 1.8, 75e-9)


def test_full_scale_serves_power_alone(tmp_path):
    assert conversion.power_only(150e-9) and not conversion.power_only(130e-9)
    assert not conversion.power_only(20e-9)
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    deck = conversion.write_deck(env, 150e-9, tmp_path, conversion.POWER_PULSES).read_text()
    stop = conversion.clock_edge(conversion.POWER_PULSES + 1) + 0.01 * conversion.CARRIER
    assert f"tran {conversion.MAX_STEP:.3g} {stop:.9g} " in deck
    points = conversion.tin_points(150e-9, conversion.POWER_PULSES)
    assert sum(1 for (_, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == 0) == \
        conversion.POWER_PULSES + 1


def test_power_run_reads_its_whole_periods(tmp_path):
    print("1 mA outside the power periods and 2 mA inside them read 3.6 mW at 1.8 V")
    made_up_run(tmp_path, 150e-9)
    data = np.loadtxt(tmp_path / "wave.txt")
    time = data[:, 0]
    inside = (time > conversion.clock_edge(1)) & (time < conversion.clock_edge(conversion.POWER_PULSES + 1))
    data[inside, 7] = -2 * SUPPLY_CURRENT
    np.savetxt(tmp_path / "wave.txt", data, fmt="%.6g")
    figures = conversion.evaluate_power(tmp_path, 1.8, conversion.POWER_PULSES)
    assert figures["power_mw"] == pytest.approx(3.6, rel=2e-3)
    assert figures["p1_ns"] == pytest.approx(20.0, abs=1e-3)
    assert figures["power_periods"] == conversion.POWER_PULSES


def test_power_run_without_calibration_or_periods_fails(tmp_path):
    made_up_run(tmp_path, 150e-9)
    data = np.loadtxt(tmp_path / "wave.txt")
    short = data[data[:, 0] < conversion.clock_edge(3)]
    np.savetxt(tmp_path / "wave.txt", short, fmt="%.6g")
    with pytest.raises(measure.MeasureError, match="outside"):
        conversion.evaluate_power(tmp_path, 1.8, conversion.POWER_PULSES)
    data[:, 1] = 0.0
    np.savetxt(tmp_path / "wave.txt", data, fmt="%.6g")
    with pytest.raises(measure.MeasureError, match="calibration"):
        conversion.evaluate_power(tmp_path, 1.8, conversion.POWER_PULSES)
    (tmp_path / "wave.txt").write_text("garbled\n")
    with pytest.raises((measure.MeasureError, ValueError)):
        conversion.evaluate_power(tmp_path, 1.8, conversion.POWER_PULSES)


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "header.spice").write_text(".param MC_MM_SWITCH=0\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "none.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_WIDTH", "20n")):
        monkeypatch.setenv(name, str(value))
    assert conversion.main() == 1
    assert "cannot read the netlist" in capsys.readouterr().err

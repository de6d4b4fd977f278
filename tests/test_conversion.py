# Conversion bench tests
import subprocess

import numpy as np
import pytest

from tdc import conversion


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
    assert nets[0] == "d5" and nets[5] == "d0" and nets[6] == "dvalid"
    assert nets[7] == "ya3" and nets[-1] == "yb0"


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
    logic [3:0] y1, y2;
    logic signed [5:0] d;
    logic d_valid;
    tdc_logic logic_core(.clk(clk), .rst_n(rst_n), .ck1(ck1), .ck2(ck2), .y1(y1), .y2(y2), .d(d), .d_valid(d_valid));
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
    # edge 1 registers pulse 0
    assert y1[1:9] == [n % 4 + 2 for n in range(8)]
    assert y2[1:9] == [n % 2 for n in range(8)]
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
    assert conversion.tolerance_line() == ".options reltol=0.0002\n"
    monkeypatch.setenv("TDC_RELTOL", "1e-5")
    assert conversion.tolerance_line() == ".options reltol=1e-05\n"
    for bad in ("tight", "1", "1e-9"):
        monkeypatch.setenv("TDC_RELTOL", bad)
        with pytest.raises(conversion.BenchError, match="TDC_RELTOL"):
            conversion.tolerance_line()

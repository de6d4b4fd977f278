# Logic testbench reading and decimator tests
import subprocess
import sys
from pathlib import Path

import pytest

from tdc import logic

ROOT = Path(__file__).resolve().parent.parent
BENCH_OUTPUT = """logic bench: 100 carrier periods driven, 0 failures so far
logic bench: FAIL at 1400.000 ns: period 5: d 1, expected -1
logic bench: 5614 checks, failures = 3
"""


def test_reads_the_summary():
    assert logic.read_summary(BENCH_OUTPUT, "logic bench") == (5614, 3)
    assert logic.read_summary("reset test: 79 checks, failures = 0\n", "reset test") == (79, 0)


def test_summary_of_another_bench_is_not_taken():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.read_summary(BENCH_OUTPUT, "reset test")


def test_missing_or_garbled_summary_fails():
    with pytest.raises(logic.LogicError, match="no summary"):
        logic.read_summary("", "logic bench")
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read_summary("logic bench: 5614 checks, failures = x\n", "logic bench")
    with pytest.raises(logic.LogicError, match="2 summary lines"):
        logic.read_summary(BENCH_OUTPUT + "logic bench: 5 checks, failures = 0\n", "logic bench")
    with pytest.raises(logic.LogicError, match="cannot be a result"):
        logic.read_summary("logic bench: 0 checks, failures = 0\n", "logic bench")


PARAMS = """# round values
period_ns 26.0  # full period
period_mismatch_pct 6
seed 1
"""


def test_sets_one_parameter():
    text = logic.set_parameter(PARAMS, "period_ns", "17")
    assert text.splitlines() == ["# round values", "period_ns 17", "period_mismatch_pct 6", "seed 1"]
    assert logic.set_parameter("seed 1", "seed", "2") == "seed 2"


def test_missing_or_garbled_parameter_fails():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.set_parameter(PARAMS, "slope_mv_ns", "45")
    with pytest.raises(logic.LogicError, match="missing"):
        logic.set_parameter("# period_ns 26.0\n", "period_ns", "17")
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.set_parameter(PARAMS + "period_ns 30\n", "period_ns", "17")
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.set_parameter("period_ns 26.0 ns\n", "period_ns", "17")


def test_bench_without_model_fails(tmp_path):
    print("running the logic bench with no model")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--model", str(tmp_path),
                             "--params", str(tmp_path / "none.params")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "no model source" in result.stderr
    assert "failures =" not in result.stdout


SINC3_BENCH = """`timescale 1ns/1ps
module bench;
    logic clk = 0, rst_n = 1, d_valid = 0;
    logic signed [5:0] d = 0;
    logic signed [19:0] dec;
    logic dec_valid;
    int n = 0;
    tdc_sinc3 sinc3(.clk(clk), .rst_n(rst_n), .d(d), .d_valid(d_valid), .dec(dec), .dec_valid(dec_valid));
    always #5 clk = ~clk;
    initial begin
        #1 rst_n = 0;
        #20 rst_n = 1;
    end
    // valid on every other clock; 100 samples of 3, 100 of -32, then an impulse of 1
    always @(posedge clk) if (rst_n) begin
        d_valid <= ~d_valid;
        if (!d_valid) begin
            d <= n < 100 ? 6'sd3 : n < 200 ? -6'sd32 : n == 225 ? 6'sd1 : 6'sd0;
            n <= n + 1;
        end
    end
    always @(posedge clk) if (dec_valid) $display("%0d", dec);
    initial #8000 $finish;
endmodule
"""


def boxcar_cubed(ratio):
    taps = [1] * ratio
    for _ in range(2):
        taps = [sum(taps[i - j] for j in range(ratio) if 0 <= i - j < len(taps)) for i in range(len(taps) + ratio - 1)]
    return taps


def test_sinc3_known_answer(tmp_path):
    print("compiling the decimator with a step and impulse testbench")
    bench = tmp_path / "bench.sv"
    bench.write_text(SINC3_BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench),
                    str(ROOT / "rtl" / "tdc_sinc3.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True,
                           check=True).stdout.splitlines()
    outputs = [int(line) for line in lines if line.strip().lstrip("-").isdigit()]

    # Check the steps, whose first full output spans samples 2 to 74
    assert outputs[:2] == [3 * 25 ** 3, 3 * 25 ** 3]
    assert outputs[4:6] == [-32 * 25 ** 3, -32 * 25 ** 3]
    samples = [3] * 100 + [-32] * 100 + [0] * 300
    samples[225] = 1
    taps = boxcar_cubed(25)
    expected = [sum(taps[j] * samples[25 * m + 24 - j] for j in range(len(taps)) if 25 * m + 24 - j >= 0)
                for m in range(2, 2 + len(outputs))]
    assert outputs == expected
    assert sum(taps) == 25 ** 3 and len(taps) == 73


COUNTER_BENCH = """`timescale 1ns/1ps
module bench;
    logic clk = 0, rst_n = 1, ck1 = 1, ck2 = 0;
    logic [4:0] y1, y2;
    logic signed [5:0] d;
    logic d_valid;
    int flips1[8] = '{3, 0, 31, 16, 1, 2, 7, 20};
    int flips2[8] = '{1, 2, 0, 5, 3, 0, 1, 2};
    tdc_logic logic_core(.clk(clk), .rst_n(rst_n), .ck1(ck1), .ck2(ck2), .y1(y1), .y2(y2), .d(d), .d_valid(d_valid),
                         .dec(), .dec_valid());
    always #100 clk = ~clk;
    initial begin
        #1 rst_n = 0;
        #50 rst_n = 1;
    end
    // Flip ck1 and ck2 the given number of times in each period, 2.5 ns apart
    initial begin
        #110;
        for (int n = 0; n < 8; n++) begin
            repeat (flips1[n]) #2.5 ck1 = ~ck1;
            repeat (flips2[n]) #2.5 ck2 = ~ck2;
            #(200 - 2.5 * (flips1[n] + flips2[n]));
        end
    end
    always @(posedge clk) #50 $display("%0d %0d %0d %0d", y1, y2, d, d_valid);
    initial #2000 $finish;
endmodule
"""


def test_counter_counts_every_flip(tmp_path):
    print("compiling the logic with a bench that flips the counting clocks")
    bench = tmp_path / "bench.sv"
    bench.write_text(COUNTER_BENCH)
    sources = [str(ROOT / "rtl" / name) for name in ("tdc_counter.sv", "tdc_dcf.sv", "tdc_sinc3.sv", "tdc_logic.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench)] + sources, check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True,
                           check=True).stdout.splitlines()
    rows = [[int(field) for field in line.split()] for line in lines if line[:1].isdigit() or line[:1] == "-"]
    y1 = [row[0] for row in rows]
    y2 = [row[1] for row in rows]

    # Check that clock edge n + 1 registers the flips of period n
    assert y1[1:9] == [3, 0, 31, 16, 1, 2, 7, 20]
    assert y2[1:9] == [1, 2, 0, 5, 3, 0, 1, 2]
    for index in range(3, 9):
        assert rows[index][3] == 1
        expected = y1[index - 2] - y2[index - 1] + y2[index - 2]
        assert rows[index][2] == (expected + 32) % 64 - 32

# Whole-converter conversion run
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from tdc import blocks, measure, model, netlist

ROOT = Path(__file__).resolve().parent.parent
RTL = ["tdc_counter.sv", "tdc_dcf.sv", "tdc_sinc3.sv", "tdc_logic.sv", "tdc_cosim.sv"]
BUFFER = "sky130_fd_sc_hd__buf_2"

CARRIER = 200e-9
FIRST_CLOCK = 200e-9
DELAY = 20e-9
CALIBRATION_WIDTH = 150e-9
PULSES = 33
# The full-scale run serves only the power row, whose figure is the mean over whole carrier
# periods of a periodic state, so it runs the calibration pulse and this many pulses.
FULL_SCALE = 150e-9
POWER_PULSES = 6
RESET_RELEASE = 100e-9
EDGE = 0.2e-9
MAX_STEP = 2e-9
LOGIC_STEP = 0.1e-9
D_BITS = 6
Y_BITS = 5

DECK = """\
* conversion run
.include {header}
{tolerance}.include {netlist}
.include {root}/spice/tdc_stage.spice
.include {root}/spice/tdc_top.spice
.include {buffer}

* supplies
Vdd vdd 0 {{vdd}}
Vlogic vlogic 0 {{vdd}}
Vref vref_source 0 {{vrefin}}
Rref vref_source vrefin 1k

* reset and pulses
Vrst rst_source 0 PWL({rst_pwl})
Rrst rst_source rst 1k
Vrstn rstn_source 0 PWL({rstn_pwl})
Rrstn rstn_source rstn 1k
Crstn rstn 0 5f
Vtin tin_source 0 PWL({tin_pwl})
Rtin tin_source tin 200

* converter
Xtop vdd 0 vrefin rst tin ck1 ck2 tdc_top

* counter clock buffers and their pin loads
Xbuf1 ck1 0 0 vlogic vlogic ck1_buffered {buffer_cell}
Xbuf2 ck2 0 0 vlogic vlogic ck2_buffered {buffer_cell}
Cck1 ck1_buffered 0 20f
Cck2 ck2_buffered 0 20f

.control
set num_threads=1
save v(tin) v(xtop.tnext1) v(ck1) i(vdd) v(rstn) v(ck1_buffered) v(ck2_buffered)
tran {max_step} {stop} 0 {max_step}
rusage all
wrdata wave.txt v(tin) v(xtop.tnext1) v(ck1) i(vdd)
wrdata clocks.txt v(rstn) v(ck1_buffered) v(ck2_buffered)
quit
.endc
.end
"""


# The logic has no path back into the converter, so it runs in a second deck on the
# recorded clocks. XSPICE devices cut trtol to 1, which makes the converter run 1.6 times slower.
# The carrier clock is made here, because its edges cost the converter run about 20 time
# points each and nothing in the converter uses it.
LOGIC_DECK = """\
* conversion logic
.param vdd={vdd}
Vclk clk_source 0 PULSE(0 {vdd} {first_clock} {edge} {edge} {clock_high} {carrier})
Rclk clk_source clk 200
Cclk clk 0 20f
Asource %vd [rstn 0 ck1_buffered 0 ck2_buffered 0] source
.model source filesource(file="clocks.pwl" amploffset=[0 0 0] amplscale=[1 1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
Rrstn rstn 0 1meg
Rck1 ck1_buffered 0 1meg
Rck2 ck2_buffered 0 1meg

.model bridge adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=1p fall_delay=1p)
Abridge [clk rstn ck1_buffered ck2_buffered] [dclk drstn dck1 dck2] bridge
.model logic d_cosim simulation="ivlng" sim_args=["tdc_cosim.vvp"] delay=10p
Alogic [dclk drstn dck1 dck2] [{outputs}] logic

.control
set num_threads=1
tran {step} {stop} 0 {step}
eprvcd dclk {outputs} > logic.vcd
quit
.endc
.end
"""


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_WIDTH"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def seconds(text):
    """A SPICE value such as 75n in seconds."""
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([a-zA-Z]*)\s*", text)
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if not match or match.group(2).lower().rstrip("s") not in scale:
        raise BenchError(f"cannot read the width {text!r}")
    return float(match.group(1)) * scale[match.group(2).lower().rstrip("s")]


def clock_edge(index):
    return FIRST_CLOCK + index * CARRIER


def pwl(points):
    return " ".join(f"{moment:.12g} {level}" for moment, level in points)


def tin_points(width, pulses=PULSES):
    points = [(0, 0)]
    for index in range(pulses + 1):
        length = CALIBRATION_WIDTH if index == 0 else width
        if length <= 0:
            continue
        rise = clock_edge(index) + DELAY
        points += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + length, "{vdd}"), (rise + length + EDGE, 0)]
    return points


def output_nets():
    return [f"d{bit}" for bit in reversed(range(D_BITS))] + ["dvalid"] + \
        [f"ya{bit}" for bit in reversed(range(Y_BITS))] + [f"yb{bit}" for bit in reversed(range(Y_BITS))]


def tolerance_line():
    """An options line that overrides the configured reltol, from TDC_RELTOL, or nothing."""
    text = os.environ.get("TDC_RELTOL", "").strip()
    if not text:
        return ""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"TDC_RELTOL={text!r} is not a number") from None
    if not 1e-7 <= value <= 1e-2:
        raise BenchError(f"TDC_RELTOL={text!r} lies outside 1e-7 to 1e-2")
    return f".options reltol={value:g}\n"


PROFILE = {
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient load time": "load_s",
    "Transient analysis time": "analysis_s",
}


def profile(log_text):
    """Counts and times from ngspice's `rusage all` report."""
    found = {}
    for line in log_text.splitlines():
        label, _, value = line.partition("=")
        name = PROFILE.get(label.strip())
        if name and name not in found:
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"cannot read the run profile line {line.strip()!r}") from None
    missing = [name for name in PROFILE.values() if name not in found]
    if missing:
        raise BenchError("the run profile lacks " + ", ".join(missing))
    return found


def power_only(width):
    """True for the full-scale width, which serves only the power row."""
    return width >= FULL_SCALE * (1 - 1e-6)


def write_deck(env, width, run_dir, pulses=PULSES):
    buffer = run_dir / "buffer.spice"
    buffer.write_text(extract_cell(BUFFER))
    deck = DECK.format(
        header=env["SIGNOFF_HEADER"], tolerance=tolerance_line(), netlist=env["SIGNOFF_NETLIST"], root=ROOT, buffer=buffer,
        buffer_cell=BUFFER, stop=f"{stop_time(pulses):.9g}", max_step=f"{MAX_STEP:.3g}",
        rst_pwl=pwl([(0, "{vdd}"), (RESET_RELEASE, "{vdd}"), (RESET_RELEASE + EDGE, 0)]),
        rstn_pwl=pwl([(0, "{vdd}"), (1e-9, "{vdd}"), (1e-9 + EDGE, 0), (RESET_RELEASE, 0),
                      (RESET_RELEASE + EDGE, "{vdd}")]),
        tin_pwl=pwl(tin_points(width, pulses)))
    path = run_dir / "conversion.sp"
    path.write_text(deck)
    return path


def stop_time(pulses=PULSES):
    """The end of a conversion run: mid-period after D of the last pulse; a power run ends with its last period."""
    if pulses < PULSES:
        return clock_edge(pulses + 1) + 0.01 * CARRIER
    return clock_edge(PULSES + 2) + 0.55 * CARRIER


def write_logic_deck(run_dir, vdd):
    time, clocks = measure.read_wrdata(run_dir / "clocks.txt", 3)
    np.savetxt(run_dir / "clocks.pwl", np.column_stack([time] + clocks), fmt="%.9g")
    deck = LOGIC_DECK.format(vdd=vdd, outputs=" ".join(output_nets()), step=f"{LOGIC_STEP:.3g}",
                             stop=f"{stop_time():.9g}", first_clock=f"{FIRST_CLOCK:.9g}", edge=f"{EDGE:.3g}",
                             clock_high=f"{CARRIER / 2 - EDGE:.9g}", carrier=f"{CARRIER:.9g}")
    path = run_dir / "logic.sp"
    path.write_text(deck)
    return path


def extract_cell(name):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines = []
    inside = False
    for line in library.read_text().splitlines():
        if line.lower().startswith(".subckt " + name + " "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                return "\n".join(lines) + "\n"
    raise BenchError(f"{name} is not in {library}")


def compile_logic(run_dir):
    # Keep the name lower case, because ngspice lowers the case of sim_args.
    target = run_dir / "tdc_cosim.vvp"
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stderr)


def simulate(deck, run_dir):
    started = clock.time()
    cpu, _ = blocks.simulate(deck, run_dir)
    return clock.time() - started, cpu


def evaluate(run_dir, vdd, width):
    time, (tin, tnext, ck1, current) = measure.read_wrdata(run_dir / "wave.txt", 4)
    tin_rises, tin_falls = measure.edges(time, tin, vdd), measure.edges(time, tin, vdd, rising=False)
    next_rises, next_falls = measure.edges(time, tnext, vdd), measure.edges(time, tnext, vdd, rising=False)
    ck_rises = measure.edges(time, ck1, vdd)
    ck_flips = measure.flips(time, ck1, vdd)

    windows = [(clock_edge(index), clock_edge(index + 1)) for index in range(PULSES + 1)]
    tin_pulses = [measure.pulse_in(tin_rises, tin_falls, start, stop) for start, stop in windows]
    next_pulses = [measure.pulse_in(next_rises, next_falls, start, stop) for start, stop in windows]
    if tin_pulses[0] is None:
        raise measure.MeasureError("no calibration pulse on tin")
    period = measure.calibration_period(ck_rises, *tin_pulses[0])
    step = measure.code_step(period)
    t2 = measure.widths(next_pulses)
    first_flip = measure.first_flip_times(tin_pulses, ck_flips)

    # Read the logic in mid-period, after edge n+1 has registered Y[n] and edge n+2 D[n].
    changes = measure.read_vcd(run_dir / "logic.vcd")
    nets = output_nets()
    samples = [clock_edge(index) + CARRIER / 2 for index in range(PULSES + 3)]
    d = measure.bus_at(changes, nets[:D_BITS], samples, signed=True)
    y1 = measure.bus_at(changes, nets[D_BITS + 1:D_BITS + 1 + Y_BITS], samples)
    y2 = measure.bus_at(changes, nets[D_BITS + 1 + Y_BITS:], samples)
    valid = measure.bus_at(changes, [nets[D_BITS]], samples)
    y1_by_pulse, y2_by_pulse = y1[1:PULSES + 2], y2[1:PULSES + 2]
    d_by_pulse = d[2:PULSES + 3]
    if not np.all(valid[2:PULSES + 3]):
        raise measure.MeasureError("d_valid is low where D is read")
    expected = y1_by_pulse[:-1] - y2_by_pulse[1:] + y2_by_pulse[:-1]
    if not np.array_equal(d_by_pulse[1:PULSES + 1], expected[:PULSES]):
        raise measure.MeasureError("D from the logic does not match its own Y1 and Y2")

    d_window = measure.conversion_window(d_by_pulse[:PULSES + 1])
    y2_window = measure.conversion_window(y2_by_pulse[:PULSES + 1])
    t2_window = measure.conversion_window(t2)
    terms = measure.error_terms(width, step, d_window, y2_window, t2_window, t2[1:], first_flip[1:])
    power = measure.mean_power(time, current, vdd, clock_edge(1), clock_edge(PULSES + 1))
    figures = {
        "code_err_pct": max(terms),
        "err_mean_pct": terms[0],
        "err_stage2_pct": terms[1],
        "err_first_flip_pct": terms[2],
        "power_mw": power * 1e3,
        "p1_ns": period * 1e9,
        "mean_d": measure.triangle_mean(d_window),
        "code_ns": measure.triangle_mean(d_window) * step * 1e9,
        "h_ns": step * 1e9,
        "t2_mean_ns": float(np.mean(t2_window)) * 1e9,
        "mean_y1": float(np.mean(y1_by_pulse[2:PULSES + 1])),
        "mean_y2": float(np.mean(y2_window)),
    }
    record = {"d": measure.conversion_window(d_by_pulse[:PULSES + 1]), "y1": y1_by_pulse, "y2": y2_by_pulse}
    return figures, record


def evaluate_power(run_dir, vdd, pulses):
    """Mean supply power over the pulses' whole carrier periods, and the calibration period."""
    time, (tin, _, ck1, current) = measure.read_wrdata(run_dir / "wave.txt", 4)
    tin_rises, tin_falls = measure.edges(time, tin, vdd), measure.edges(time, tin, vdd, rising=False)
    calibration = measure.pulse_in(tin_rises, tin_falls, clock_edge(0), clock_edge(1))
    if calibration is None:
        raise measure.MeasureError("no calibration pulse on tin")
    period = measure.calibration_period(measure.edges(time, ck1, vdd), *calibration)
    power = measure.mean_power(time, current, vdd, clock_edge(1), clock_edge(pulses + 1))
    return {"power_mw": power * 1e3, "p1_ns": period * 1e9, "power_periods": pulses}


def agreement(env, run_dir, width, step, record):
    """Run the model from the transistors' reset state and stimulus; compare the plain means of D."""
    stage, cpu = blocks.measure_stage(env, run_dir, report=lambda text: print(f"conversion: {text}", flush=True))
    values = blocks.parameters(stage)
    values.update(model.fixed_mismatch(zero=True))
    values["seed"] = 1
    params = run_dir / "model.params"
    model.write_params(params, values, [
        "Model parameters for agreement, written by the conversion bench from its own stage runs.",
        "Noise and mismatch are zero, because the transistors are silent and matched in this run."])
    model.check_halves(run_dir, values)

    # The model's tin crosses where the transistors' tin crosses vdd/2, half an edge after each corner
    widths = [CALIBRATION_WIDTH * 1e9] + [width * 1e9] * PULSES
    y1, y2, d, cpu_model = model.run_model(run_dir, params, widths, "agreement", rise=(DELAY + EDGE / 2) * 1e9)
    model_window = measure.conversion_window(d[:PULSES + 1])
    difference = abs(np.mean(record["d"]) - np.mean(model_window)) * step
    print(f"conversion: block runs took {cpu:.1f} s of CPU, the model run {cpu_model:.1f} s", flush=True)
    return {
        "code_diff_pct": measure.percent_of_scale(difference),
        "model_p_ns": values["period_ns"],
        "model_half_difference_ns": values["half_difference_ns"],
        "model_mean_d": float(np.mean(model_window)),
        "plain_mean_d": float(np.mean(record["d"])),
        "first_y1": int(record["y1"][0]),
        "first_y2": int(record["y2"][0]),
        "model_first_y1": int(y1[0]),
        "model_first_y2": int(y2[0]),
        "model_y1_matches": int(np.sum(y1[:len(record["y1"])] == record["y1"])),
        "model_y2_matches": int(np.sum(y2[:len(record["y2"])] == record["y2"])),
        "model_y_periods": len(record["y1"]),
        "model_swap_delay_ns": stage["swap_delay"] * 1e9,
        "model_reset_level_mv": values["reset_level_mv"],
        "model_latch_close_at_stop": values["latch_close_at_stop"],
        "free_run_cpu_s": stage["cpu_free"],
        "stopped_run_cpu_s": stage["cpu_stops"],
        "block_cpu_s": cpu,
    }


def main():
    try:
        env = environment()
        run_dir = Path(env["SIGNOFF_DIR"]).resolve()
        vdd = float(env["SIGNOFF_VDD"])
        width = seconds(env["SIGNOFF_WIDTH"])
        print(f"conversion: {os.environ.get('SIGNOFF_CORNER', '?')} width {width * 1e9:g} ns in {run_dir}", flush=True)
        env["SIGNOFF_NETLIST"] = str(netlist.write_merged(
            env, run_dir, report=lambda text: print(f"conversion: {text}", flush=True)))
        pulses = POWER_PULSES if power_only(width) else PULSES
        if pulses < PULSES:
            print(f"conversion: the full-scale run serves the power row alone: {pulses} pulses after the calibration",
                  flush=True)
        else:
            compile_logic(run_dir)
        wall, cpu = simulate(write_deck(env, width, run_dir, pulses), run_dir)
        cpu_converter = cpu
        print(f"conversion: converter run took {cpu:.1f} s of CPU, {wall:.1f} s of wall time", flush=True)
        steps = profile((run_dir / "conversion.log").read_text(errors="replace"))
        print("conversion: " + ", ".join(f"{name} {value:g}" for name, value in steps.items()), flush=True)
        if pulses < PULSES:
            figures = evaluate_power(run_dir, vdd, pulses)
            figures["transient_iterations"] = steps["iterations"]
            figures["converter_cpu_s"] = cpu_converter
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        wall, cpu = simulate(write_logic_deck(run_dir, vdd), run_dir)
        print(f"conversion: logic run took {cpu:.1f} s of CPU, {wall:.1f} s of wall time", flush=True)
        figures, record = evaluate(run_dir, vdd, width)
        figures.update(agreement(env, run_dir, width, figures["h_ns"] * 1e-9, record))
    except (BenchError, measure.MeasureError, blocks.BlockError, model.ModelError, netlist.NetlistError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    figures["transient_iterations"] = steps["iterations"]
    figures["converter_cpu_s"] = cpu_converter
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

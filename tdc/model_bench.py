# Model bench: block runs, then SNDR and dynamic range of the model
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from tdc import blocks, measure, model, netlist

SEED = 1


def report(text):
    print(text, flush=True)


def main():
    started = clock.time()
    try:
        env = blocks.environment()
        run_dir = Path(env["SIGNOFF_DIR"]).resolve()
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        report(f"model: block runs at {corner} in {run_dir}")
        env["SIGNOFF_NETLIST"] = str(netlist.write_merged(env, run_dir, report))
        stage, cpu_stage = blocks.measure_stage(env, run_dir, report)
        noise, cpu_noise = blocks.measure_noise(env, run_dir, report)

        values = blocks.parameters(stage, noise)
        values.update(model.fixed_mismatch())
        values["seed"] = SEED
        params = run_dir / "model.params"
        model.write_params(params, values, [
            f"Model parameters at corner {corner}, written by the model bench.",
            "Half periods, slope, threshold, delays, restart curve and droop come from transient runs of one",
            "tdc_stage with tdc_bias, as the configuration gives the slice (schematic or extracted),",
            "with each group of parallel fingers simulated as one device with a multiplier.",
            "ktc_noise_uv and comp_noise_uv are estimates from .noise, because ngspice's devices are",
            "silent in a transient. The mismatch values are the fixed table of model/mismatch.params."])
        report(f"model: parameters in {params}")
        model_halves = model.check_halves(run_dir, values)
        report(f"model: the stage model's half periods are {model_halves[0]:.4f} and {model_halves[1]:.4f} ns, "
               "measured {:.4f} and {:.4f} ns".format(*model.measured_halves(values)))

        program = model.compile_model(run_dir)
        sndr, codes, cpu_sndr = model.sine_run(run_dir, params, model.SNDR_DBFS, "sine", program)
        np.savetxt(run_dir / "d.txt", codes, fmt="%d")
        report(f"model: {model.SNDR_DBFS:g} dBFS run took {cpu_sndr:.1f} s of CPU")
        cpu_small = 0.0
        levels, sndrs = [], []
        for level in model.DYNAMIC_RANGE_DBFS:
            sndr_small, _, cpu = model.sine_run(run_dir, params, level, f"small{-level:g}", program)
            report(f"model: {level:g} dBFS run gives {sndr_small:.2f} dB and took {cpu:.1f} s of CPU")
            levels.append(level)
            sndrs.append(sndr_small)
            cpu_small += cpu
        dynamic_range = model.dynamic_range_db(levels, sndrs)
    except (blocks.BlockError, measure.MeasureError, model.ModelError, netlist.NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"swap_delay_ns = {stage['swap_delay'] * 1e9:.6g}")
    print(f"stop_estimate_ns = {stage['stop_estimate'] * 1e9:.6g}")
    print(f"half_a_ns = {stage['half_a'] * 1e9:.6g}")
    print(f"half_b_ns = {stage['half_b'] * 1e9:.6g}")
    print(f"model_half_a_ns = {model_halves[0]:.6g}")
    print(f"model_half_b_ns = {model_halves[1]:.6g}")
    print(f"comp_gain = {noise['comp_gain']:.4g}")
    print(f"comp_jitter_ps = {values['comp_noise_uv'] / values['slope_mv_ns']:.4g}")
    print(f"free_run_cpu_s = {stage['cpu_free']:.1f}")
    print(f"stopped_run_cpu_s = {stage['cpu_stops']:.1f}")
    print(f"block_cpu_s = {cpu_stage + cpu_noise:.1f}")
    print(f"model_cpu_s = {cpu_sndr + cpu_small:.1f}")
    for level, value in zip(levels, sndrs):
        print(f"sndr_neg{-level:g}_dbfs_db = {value:.2f}")
    print(f"tone_hz = {model.tone_bin() * model.SAMPLE_HZ / model.POINTS:.1f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"dr_db = {dynamic_range:.2f}")
    report(f"model: done in {clock.time() - started:.0f} s of wall time")
    return 0

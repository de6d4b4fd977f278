#!/usr/bin/env python3
# Logic testbench and reset test
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tdc.logic import LogicError, read_summary, set_parameter  # noqa: E402

RTL = ["tdc_counter.sv", "tdc_dcf.sv", "tdc_sinc3.sv", "tdc_logic.sv"]
MODEL = ["tdc_stage_model.sv", "tdc_model.sv"]

# Runs as (testbench, label, name, oscillator period in ns or None for the file's, flips that
# the busiest period of stage 1 must reach). The 17 ns run fills the top bit of Y1.
RUNS = [
    ("tdc_logic_bench", "logic bench", "typical", None, 8),
    ("tdc_logic_bench", "logic bench", "fast", 17.0, 16),
    ("tdc_logic_bench", "logic bench", "slow", 36.0, 6),
    ("tdc_logic_reset", "reset test", "typical", None, 0),
]


def build_bench(top, sources, work):
    """Compile one testbench in Icarus and return its image."""
    image = work / f"{top}.vvp"
    print(f"logic: building {top}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top] + [str(path) for path in sources],
                           capture_output=True, text=True)
    (work / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{build.stderr}")
    return image


def run_bench(image, label, name, params, busiest, work):
    """Run one testbench image on a parameter file, and return its checks and failures."""
    stem = f"{image.stem}_{name}"
    print(f"logic: running {image.stem} ({name})", flush=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+busiest={busiest}"],
                         capture_output=True, text=True, cwd=work)
    (work / f"{stem}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(label) and ("FAIL" in line or "failures" in line or "flips" in line):
            print(f"logic: {name}: {line}")
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {stem}:\n{(run.stdout + run.stderr)[-2000:]}")
    return read_summary(run.stdout, label)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic testbench and the reset test in Icarus Verilog.")
    parser.add_argument("--model", type=Path, default=ROOT / "model", help="folder of the model's sources")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "model_typical.params",
                        help="the model's parameter file")
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        model = [args.model.resolve() / name for name in MODEL]
        missing = [str(path) for path in model if not path.is_file()]
        if missing:
            raise LogicError(f"no model source {', '.join(missing)}")
        if not args.params.is_file():
            raise LogicError(f"no parameter file {args.params}")
        rtl = [ROOT / "rtl" / name for name in RTL]
        images = {}
        checks = failures = 0
        for top, label, name, period, busiest in RUNS:
            if top not in images:
                images[top] = build_bench(top, rtl + model + [ROOT / "tests" / "logic" / f"{top}.sv"], work)

            # Write the run's own parameter file with its period
            params = args.params.resolve()
            if period is not None:
                params = work / f"model_{name}.params"
                params.write_text(set_parameter(args.params.read_text(), "period_ns", f"{period:g}"))

            run_checks, run_failures = run_bench(images[top], label, name, params, busiest, work)
            checks += run_checks
            failures += run_failures
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {checks} checks in {len(RUNS)} runs, wall time {time.time() - started:.1f} s, "
          f"CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

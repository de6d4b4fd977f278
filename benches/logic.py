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

from tdc.logic import LogicError, read_summary  # noqa: E402

RTL = ["tdc_counter.sv", "tdc_dcf.sv", "tdc_sinc3.sv", "tdc_logic.sv"]
MODEL = ["tdc_stage_model.sv", "tdc_model.sv"]
BENCHES = [
    ("tdc_logic_bench", "logic bench"),
    ("tdc_logic_reset", "reset test"),
]


def run_bench(top, label, sources, params, work):
    """Build and run one testbench in Icarus, and return its failures."""
    image = work / f"{top}.vvp"
    print(f"logic: building {top}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top] + [str(path) for path in sources],
                           capture_output=True, text=True)
    (work / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {top}:\n{build.stderr}")

    print(f"logic: running {top}", flush=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], capture_output=True, text=True, cwd=work)
    (work / f"{top}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith(label) and ("FAIL" in line or "failures" in line):
            print(f"logic: {line}")
    if run.returncode != 0:
        raise LogicError(f"vvp exited with {run.returncode} on {top}:\n{(run.stdout + run.stderr)[-2000:]}")
    return read_summary(run.stdout, label)[1]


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
        failures = 0
        for top, label in BENCHES:
            bench = ROOT / "tests" / "logic" / f"{top}.sv"
            failures += run_bench(top, label, rtl + model + [bench], args.params.resolve(), work)
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: wall time {time.time() - started:.1f} s, CPU time {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

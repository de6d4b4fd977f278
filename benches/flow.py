#!/usr/bin/env python3
# OpenROAD flow bench
import runpy
from pathlib import Path

runpy.run_path(str(Path(__file__).resolve().parent.parent / "flow" / "run.py"), run_name="__main__")

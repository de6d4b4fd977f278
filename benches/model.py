#!/usr/bin/env python3
# Model bench
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tdc.model_bench import main

sys.exit(main())

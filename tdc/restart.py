# Restart error spread

import os
import re
import sys

LINE = re.compile(r"^\s*((restart|swap)_err_ps_\d+)\s*=\s*(\S+)\s*$")
MINIMUM = 6
KINDS = {"restart": "stops at a residue", "swap": "stops around a swap"}


def read_errors(path):
    """The restart errors (ps) printed by the deck, by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"restart: cannot read {path}: {error}")
    errors = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            errors[match[1]] = float(match[3])
        except ValueError:
            raise SystemExit(f"restart: {path}: '{line.strip()}' is not a number")
    for kind, label in KINDS.items():
        count = sum(name.startswith(kind + "_") for name in errors)
        if count < MINIMUM:
            raise SystemExit(f"restart: {path} holds {count} {label}, at least {MINIMUM} are needed")
    return errors


def spread(errors):
    """Peak-to-peak of the values."""
    values = list(errors.values())
    return max(values) - min(values)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "restart.txt")
    print(f"restart: reading {path}", file=sys.stderr)
    errors = read_errors(path)
    for name, value in errors.items():
        print(f"restart: {name} {value:.2f} ps", file=sys.stderr)
    for kind, label in KINDS.items():
        part = {name: value for name, value in errors.items() if name.startswith(kind + "_")}
        print(f"restart: {label}, {spread(part):.2f} ps peak to peak", file=sys.stderr)
    print(f"restart_pp_ps = {spread(errors):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# Logic testbench result reading
import re

SUMMARY = re.compile(r"^(?P<label>.+): (?P<checks>\S+) checks, failures = (?P<failures>\S+)$")


class LogicError(Exception):
    pass


def read_summary(text, label):
    """Checks and failures from the one summary line that a testbench prints under its label."""
    found = []
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if match and match["label"] == label:
            found.append(match)
    if not found:
        raise LogicError(f"{label} printed no summary line")
    if len(found) > 1:
        raise LogicError(f"{label} printed {len(found)} summary lines")
    try:
        checks, failures = int(found[0]["checks"]), int(found[0]["failures"])
    except ValueError:
        raise LogicError(f"{label}: the summary line is garbled: {found[0][0]}") from None
    if checks <= 0 or failures < 0:
        raise LogicError(f"{label}: {checks} checks and {failures} failures cannot be a result")
    return checks, failures


def set_parameter(text, name, value):
    """A model parameter file with one parameter's value replaced, the rest kept as it was."""
    lines = text.splitlines(keepends=True)
    found = []
    for index, line in enumerate(lines):
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == name:
            if len(fields) != 2:
                raise LogicError(f"parameter {name} is garbled: {line.strip()}")
            found.append(index)
    if not found:
        raise LogicError(f"parameter {name} is missing")
    if len(found) > 1:
        raise LogicError(f"parameter {name} is given {len(found)} times")
    ending = "\n" if lines[found[0]].endswith("\n") else ""
    lines[found[0]] = f"{name} {value}{ending}"
    return "".join(lines)

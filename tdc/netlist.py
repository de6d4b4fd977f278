# Parallel fingers of a netlist merged into one device with a multiplier
#
# A drawn transistor of N fingers extracts as N devices on the same gate, bulk and pair of
# diffusion nodes. The simulator evaluates each of them on every iteration, so the whole
# converter on the extracted slice costs twice the CPU of the same circuit with each such
# group written as one device with m = N. The merged device carries each node's summed
# junction area and perimeter divided by m, so the currents, the junction charge and the
# noise are those of the N fingers. Fingers differ only under device mismatch, which the
# command benches do not enable; a header that enables it is refused.
import re
from pathlib import Path

SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
AREAS = ("ad", "as", "pd", "ps")
MISMATCH = re.compile(r"\bmc_mm_switch\s*=\s*([^\s]+)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 1.17322k, or None for an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip(), re.IGNORECASE)
    if not match:
        return None
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def logical_lines(text):
    """The netlist's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(drain, gate, source, bulk, model, parameters) of a four-terminal transistor line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xXmM" or "=" in "".join(fields[1:6]):
        return None
    if not re.search(r"[np]fet", fields[5], re.IGNORECASE):
        return None
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"cannot read the parameter {field!r} of {fields[0]}")
        parameters[name.lower()] = value
    return fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def mergeable(parameters):
    values = [parameters[name] for name in AREAS + ("m",) if name in parameters]
    return all(number(value) is not None for value in values) and "w" in parameters and "l" in parameters


def merged_line(name, key, fingers):
    model, gate, bulk, first, second, others = key
    count = sum(number(parameters.get("m", "1")) for _, _, parameters in fingers)
    area = {(node, kind): 0.0 for node in (first, second) for kind in ("a", "p")}
    for drain, source, parameters in fingers:
        scale = number(parameters.get("m", "1"))
        area[drain, "a"] += scale * number(parameters.get("ad", "0"))
        area[drain, "p"] += scale * number(parameters.get("pd", "0"))
        area[source, "a"] += scale * number(parameters.get("as", "0"))
        area[source, "p"] += scale * number(parameters.get("ps", "0"))
    # Drain and source on one node share that node's area between them.
    share = 2.0 if first == second else 1.0
    fields = [name, first, gate, second, bulk, model]
    fields += [f"{kind}={value:.8g}" for kind, value in (
        ("ad", area[first, "a"] / count / share), ("pd", area[first, "p"] / count / share),
        ("as", area[second, "a"] / count / share), ("ps", area[second, "p"] / count / share))]
    fields += [f"{name}={value}" for name, value in others]
    fields.append(f"m={count:.8g}")
    return " ".join(fields)


def merge_parallel(text):
    """The netlist with each subcircuit's parallel fingers merged; returns (text, devices before, after)."""
    out = []
    groups = {}
    before = after = 0
    inside = False

    def flush():
        nonlocal after
        for index, (key, fingers) in enumerate(groups.items()):
            out.append(merged_line(f"Xmerged{len(out)}_{index}", key, fingers))
            after += 1
        groups.clear()

    for line in logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("a subcircuit opens inside another")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            flush()
            inside = False
        device = transistor(line) if inside else None
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk, model, parameters = device
        before += 1
        if not mergeable(parameters):
            out.append(line)
            after += 1
            continue
        others = tuple(sorted((name, value) for name, value in parameters.items() if name not in AREAS + ("m",)))
        first, second = sorted((drain, source))
        groups.setdefault((model, gate, bulk, first, second, others), []).append((drain, source, parameters))
    if inside:
        raise NetlistError("the last subcircuit has no .ends")
    return "\n".join(out) + "\n", before, after


def mismatch_enabled(header_text):
    """True where the header sets MC_MM_SWITCH to anything but 0."""
    for match in MISMATCH.finditer(header_text):
        if number(match.group(1)) != 0:
            return True
    return False


def write_merged(env, run_dir, report=print):
    """Write the configured netlist with merged fingers into run_dir; return its path."""
    try:
        header = Path(env["SIGNOFF_HEADER"]).read_text(errors="replace")
        source = Path(env["SIGNOFF_NETLIST"]).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read the netlist or its header: {error}") from None
    if mismatch_enabled(header):
        raise NetlistError("the header enables device mismatch, under which fingers differ and cannot be merged")
    text, before, after = merge_parallel(source)
    path = Path(run_dir) / "merged.spice"
    path.write_text(text)
    report(f"netlist: {before} transistors merged into {after} devices in {path.name}")
    return path
